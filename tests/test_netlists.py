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
