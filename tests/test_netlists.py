"""The leaf netlists hold only the kit's devices, sized as the kit needs."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LEAVES = ["tia_bias", "tia_inp", "tia_out", "tia_cmfb", "tia_fb"]
KIT = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"}


def elements(name):
    """Element lines of one leaf, continuations joined."""
    lines = []
    for raw in (ROOT / f"cells/{name}.spice").read_text().split("\n"):
        line = raw.strip()
        if not line or line.startswith("*") or line.startswith("."):
            continue
        if line.startswith("+"):
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


@pytest.mark.parametrize("name", LEAVES)
def test_leaf_holds_kit_devices_and_wire_loads_only(name):
    print(f"reading cells/{name}.spice")
    for line in elements(name):
        words = line.split()
        if words[0].lower().startswith("cw"):
            # estimated wire loads are the one ideal part, until the block is drawn
            assert len(words) == 4 and words[3].endswith("f"), line
            continue
        cell = [word for word in words if "=" not in word][-1]
        assert words[0].lower().startswith("x") and cell in KIT, f"not a kit device: {line}"
        assert not re.search(r"(?i)\bm\s*=", line), f"m= on an instance: {line}"


@pytest.mark.parametrize("name", LEAVES)
def test_every_mos_gives_fingers(name):
    # the kit computes junction areas and perimeters from w and ng when as and ad are left out
    for line in elements(name):
        if "sg13_lv_" in line:
            assert all(re.search(rf"\b{key}=", line) for key in ("w", "l", "ng")), line


def devices(text):
    """Instances of a cell's text by name: (nodes, device, settings)."""
    found = {}
    for raw in text.split("\n"):
        words = raw.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        found[words[0]] = (nodes[:-1], nodes[-1], dict(word.split("=") for word in words if "=" in word))
    return found


def check_input_network(text):
    """The low step's input network of tia_inp: a capacitor from each input to its far plate,
    a resistor to the switch node, one nmos joining the switch nodes, on with glo through two
    inverters, each far plate tied to its own input; both sides of one size, nothing at o1
    but Cc. Each capacitor is a group of MIM units, xcn1a, xcn1b and so on."""
    cell = devices(text)
    units = {side: sorted(name for name in cell if name.startswith(f"xcn{side}")) for side in "12"}
    assert units["1"] and len(units["1"]) == len(units["2"]), f"capacitor units {units}"
    for side, pin in (("1", "inp"), ("2", "inn")):
        for name in units[side]:
            assert cell[name][0] == [pin, f"zn{side}"], f"capacitor {name}"
        assert cell[f"xrn{side}"][0] == [f"zn{side}", f"mn{side}", "vss"], f"resistor {side}"
        # nmos d g s b: the tie from the far plate to its own input, its gate at vdd
        assert cell[f"xtn{side}"][0] == [f"zn{side}", "vdd", pin, "vss"], f"tie {side}"
    pairs = list(zip(units["1"], units["2"])) + [("xrn1", "xrn2"), ("xtn1", "xtn2")]
    for first, second in pairs:
        assert cell[first][1:] == cell[second][1:], f"{first} and {second} differ"
    nodes, device, settings = cell["xsn"]
    assert device == "sg13_lv_nmos" and sorted(nodes[::2]) == ["mn1", "mn2"]
    assert nodes[1] == "lo" and nodes[3] == "vss"
    # two inverters from glo: the switch's gate is high at the low step
    assert cell["xi1n"][0][:2] == ["glob", "glo"] and cell["xi2n"][0][:2] == ["lo", "glob"]
    at_o1 = sorted(name for name, (nodes, device, _) in cell.items()
                   if device == "cap_cmim" and set(nodes) & {"o1p", "o1n"})
    assert at_o1 and all(name.startswith(("xcc1", "xcc2")) for name in at_o1), f"capacitors at o1: {at_o1}"
    return settings


def test_input_network_wiring():
    print("reading the low step's input network in cells/tia_inp.spice")
    switch = check_input_network((ROOT / "cells/tia_inp.spice").read_text())
    assert switch["l"] == "0.13u"


@pytest.mark.parametrize("old, new", [
    ("xtn1 zn1 vdd inp vss", "xtn1 zn1 vdd inn vss"),   # a far plate tied to the other input
    ("xcn2i inn zn2 cap_cmim w=62u", "xcn2i inn zn2 cap_cmim w=31u"),   # one unit at a quarter
    ("xcn1i inp zn1", "xcn1i inn zn1"),   # one unit on the other input
    ("xsn mn1 lo mn2", "xsn mn1 glob mn2"),   # the switch on at the high step
    ("xrz2 z2 vss vss rppd", "xcs2 o1n z2 cap_cmim w=80u l=80u\nxrz2 z2 vss vss rppd"),   # Cc switched at o1 again
])
def test_a_miswired_input_network_is_caught(old, new):
    text = (ROOT / "cells/tia_inp.spice").read_text()
    assert old in text
    print(f"{old} -> {new}")
    with pytest.raises(AssertionError):
        check_input_network(text.replace(old, new))
