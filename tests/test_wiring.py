"""Probed benches wire the leaves exactly as the top does."""

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PROBED = ["loop", "ealoop", "cmloop", "model_stage1", "psrrsplit"]


def elements(text):
    """Element lines of a deck or a subcircuit body, continuations joined, control and comments dropped."""
    lines, control = [], False
    for raw in text.split("\n"):
        line = raw.strip()
        if line.lower().startswith(".control"):
            control = True
        if control or not line or line.startswith("*"):
            control = control and not line.lower().startswith(".endc")
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [line.split() for line in lines if not line.startswith(".")]


def top_instances():
    text = (ROOT / "cells/tia.spice").read_text()
    body = text.split(".subckt tia ", 1)[1].split(".ends", 1)[0]
    found = {}
    for words in elements("\n".join(body.split("\n")[1:])):
        assert words[0].lower().startswith("x"), f"the top holds a non-instance element: {words}"
        found[words[0]] = ([{"vss": "0"}.get(node, node) for node in words[1:-1]], words[-1])
    return found


def bench_instances(name):
    """Leaf instances of a bench with its probe taken out: each probe source joins two nodes again."""
    joined, found = {}, {}

    def root(node):
        while node in joined:
            node = joined[node]
        return node

    words_list = elements((ROOT / f"benches/{name}.sp").read_text())
    for words in words_list:
        tag = words[0].lower()
        if tag.startswith("vpr"):
            assert words[3:5] == ["dc", "0"], f"{name}: probe source {words[0]} is not a 0 V source"
            joined[root(words[1])] = root(words[2])
        elif tag.startswith("ipr") or (tag.startswith("c") and words[3] == "1"):
            continue
    for words in words_list:
        if words[0].lower().startswith("x") and words[-1].startswith("tia_"):
            found[words[0]] = ([root(node) for node in words[1:-1]], words[-1])
    top = {name: ([root(node) for node in nodes], cell) for name, (nodes, cell) in top_instances().items()}
    return found, top


@pytest.mark.parametrize("name", PROBED)
def test_probed_bench_is_wired_as_the_top(name):
    print(f"comparing benches/{name}.sp with cells/tia.spice")
    found, top = bench_instances(name)
    assert found == top


def test_a_miswired_copy_is_caught(tmp_path, monkeypatch):
    text = (ROOT / "benches/loop.sp").read_text().replace("xfb inp fbp inn fbn glo", "xfb inp fbp inp fbn glo")
    assert "xfb inp fbp inp fbn glo" in text
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches/loop.sp").write_text(text)
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells/tia.spice").write_text((ROOT / "cells/tia.spice").read_text())
    monkeypatch.setattr(__import__(__name__), "ROOT", tmp_path)
    found, top = bench_instances("loop")
    assert found != top


SEGMENTS = ("xr1a", "xr1b", "xr1c", "xr1d", "xr2")


def rppd_sizes(words_list, names):
    """(w, l) of rppd instances, by name."""
    sizes = {}
    for words in words_list:
        if words[0] in names:
            assert [word for word in words if "=" not in word][-1] == "rppd", words
            settings = dict(word.split("=") for word in words if "=" in word)
            sizes[words[0]] = (settings["w"], settings["l"])
    return [sizes[name] for name in names]


def test_iq_bench_loads_vr_with_the_other_divider():
    # the top feeds two dividers from vr; the iq bench holds one output stage, so it
    # carries a copy of the other, which must keep the sizes of tia_out's five segments
    print("comparing the second divider of benches/iq.sp with cells/tia_out.spice")
    bench = elements((ROOT / "benches/iq.sp").read_text())
    text = (ROOT / "cells/tia_out.spice").read_text()
    cell = elements(text.split(".subckt tia_out ", 1)[1].split(".ends", 1)[0].split("\n", 1)[1])
    copies = tuple(name + "o" for name in SEGMENTS)
    assert rppd_sizes(bench, copies) == rppd_sizes(cell, SEGMENTS)
    nodes = {words[0]: words[1:3] for words in bench if words[0] in copies}
    assert nodes == {"xr1ao": ["cm", "xo1"], "xr1bo": ["xo1", "xo2"], "xr1co": ["xo2", "xo3"],
                     "xr1do": ["xo3", "xo"], "xr2o": ["xo", "vr"]}


def test_noise_spectrum_bench_is_the_noise_bench():
    # noisespec sweeps the signed-off noise bench: the same source, load and wiring
    assert elements((ROOT / "benches/noisespec.sp").read_text()) == elements((ROOT / "benches/noise.sp").read_text())
    control = (ROOT / "benches/noisespec.sp").read_text().split(".control", 1)[1]
    assert "noise v(outp,outn) iin dec 20 10k 100meg" in control
    assert "let in_pa = 2*inoise_spectrum*1e12" in control


def test_noise_spectrum_bench_catches_another_load():
    text = (ROOT / "benches/noisespec.sp").read_text().replace("clp outp 0 2p", "clp outp 0 4p")
    assert elements(text) != elements((ROOT / "benches/noise.sp").read_text())
