# Tests of the writer of identical extracted fingers as one instance with a multiplier
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "tests"))

import merge_fingers  # noqa: E402
from merge_fingers import NetlistError, merge  # noqa: E402
from scripts_run import run_script  # noqa: E402

HEAD = "* extracted\n.subckt blk a b g vdd vss\n"
TAIL = ".ends blk\n"


def instances(text):
    """The MOS lines of a merged netlist, as (terminals, parameters) by instance name."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) > 5 and words[5].startswith("sg13_"):
            found[words[0]] = (tuple(words[1:5]), dict(w.split("=", 1) for w in words[6:]))
    return found


def test_value_reads_scale_suffixes():
    assert merge_fingers.value("0.38p") == pytest.approx(3.8e-13)
    assert merge_fingers.value("3.8e-13") == pytest.approx(3.8e-13)
    assert merge_fingers.value("4.38u") == pytest.approx(4.38e-6)
    assert merge_fingers.value("2meg") == pytest.approx(2e6)
    with pytest.raises(NetlistError):
        merge_fingers.value("4.38um")


def test_alternating_fingers_are_one_instance_with_their_count():
    # four fingers, drawn the usual way with drain and source alternating
    fingers = "".join(
        f"X{i} {d} g {s} vdd sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=1u\n"
        for i, (d, s) in enumerate((("a", "b"), ("b", "a"), ("a", "b"), ("b", "a"))))
    text, read, written = merge(HEAD + fingers + TAIL)
    assert (read, written) == (4, 1)
    found = instances(text)
    assert list(found) == ["X0"]
    terminals, params = found["X0"]
    assert terminals == ("a", "g", "b", "vdd")
    assert params["m"] == "4" and params["w"] == "4u" and params["l"] == "1u"


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_junction_sides_follow_drain_and_source(order):
    # X1 is X0 turned round (its ad is X0's as): the same device. X2 has X0's nets in X0's
    # order but the areas the other way: a different device
    lines = [
        "X0 a g b vss sg13_lv_nmos ad=1p as=2p pd=3u ps=5u w=2u l=2u",
        "X1 b g a vss sg13_lv_nmos ad=2p as=1p pd=5u ps=3u w=2u l=2u",
        "X2 a g b vss sg13_lv_nmos ad=2p as=1p pd=5u ps=3u w=2u l=2u",
    ]
    text, read, written = merge(HEAD + "".join(lines[i] + "\n" for i in order) + TAIL)
    assert (read, written) == (3, 2)
    found = instances(text)
    counts = sorted(int(params.get("m", "1")) for _, params in found.values())
    assert counts == [1, 2]
    # each instance keeps the drain-side area on the net it sits on
    for terminals, params in found.values():
        d, _, s, _ = terminals
        area_on_a = params["ad"] if d == "a" else params["as"]
        area_on_b = params["as"] if d == "a" else params["ad"]
        want = (1e-12, 2e-12) if params.get("m") == "2" else (2e-12, 1e-12)
        assert merge_fingers.value(area_on_a) == pytest.approx(want[0])
        assert merge_fingers.value(area_on_b) == pytest.approx(want[1])


def test_fingers_on_other_nets_or_sizes_stay_apart():
    lines = (
        "X0 a g b vdd sg13_lv_pmos w=4u l=1u\n"
        "X1 a vss b vdd sg13_lv_pmos w=4u l=1u\n"   # another gate
        "X2 a g b vdd sg13_lv_pmos w=4u l=0.5u\n"   # another length
        "X3 a g b vdd sg13_lv_nmos w=4u l=1u\n"     # another model
        "X4 a g b vdd sg13_lv_pmos w=4.0u l=1.0u\n"  # X0 written otherwise
    )
    text, read, written = merge(HEAD + lines + TAIL)
    assert (read, written) == (5, 4)
    assert instances(text)["X0"][1]["m"] == "2"


def test_other_lines_pass_unchanged_and_continuations_join():
    text, read, written = merge(
        HEAD + "X0 a g b vdd sg13_lv_pmos w=4u\n+ l=1u\nX9 a b cap_cmim l=62u w=62u\n"
        "Cw0 a b 2.4e-14\nX1 b g a vdd sg13_lv_pmos w=4u l=1u\n" + TAIL)
    assert (read, written) == (2, 1)
    lines = text.splitlines()
    assert lines[0:2] == HEAD.splitlines()
    assert "X9 a b cap_cmim l=62u w=62u" in lines and "Cw0 a b 2.4e-14" in lines
    assert lines[-1] == ".ends blk"
    assert lines.index("Cw0 a b 2.4e-14") > [i for i, l in enumerate(lines) if l.startswith("X0")][0]


@pytest.mark.parametrize("body, reason", [
    ("X0 a g b vdd sg13_lv_pmos w=4u l=1u m=2\n", "already multiplied"),
    ("X0 a g b vdd sg13_lv_pmos w=4u\n", "no l"),
    ("X0 a g b vdd sg13_lv_pmos w=4u l=1u pre_layout\n", "without a value"),
    ("X0 a g b vdd sg13_lv_pmos w=4u l=1um\n", "not a SPICE number"),
    ("Cw0 a b 2.4e-14\n", "no kit MOS"),
])
def test_garbled_input_fails(body, reason):
    with pytest.raises(NetlistError, match=reason):
        merge(HEAD + body + TAIL)


def test_command_writes_the_netlist_and_fails_on_a_missing_file(tmp_path):
    source = tmp_path / "blk.spice"
    source.write_text(HEAD + "X0 a g b vdd sg13_lv_pmos w=4u l=1u\n"
                      "X1 b g a vdd sg13_lv_pmos w=4u l=1u\n" + TAIL)
    out = tmp_path / "blk.m.spice"
    result = run_script("merge_fingers.py", str(source), str(out))
    assert result.returncode == 0, result.stderr
    assert "2 fingers written as 1 instances" in result.stdout
    assert instances(out.read_text())["X0"][1]["m"] == "2"
    missing = run_script("merge_fingers.py", str(tmp_path / "none.spice"), str(out))
    assert missing.returncode == 1 and "merge_fingers:" in missing.stderr
