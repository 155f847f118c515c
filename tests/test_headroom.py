# Tests of the headroom table
import os
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "headroom"
FIRST = "n.xdut.xa.xm1.nsg13_l"
LAST = "n.xdut.xb.xm2.nsg13_l"


def run(folder):
    """Run headroom.py from the project root on a run folder, with the interpreter that runs
    the tests."""
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "scripts/headroom.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def figures(result):
    """Figures of a run that passed; every other line must be a '# ' comment."""
    assert result.returncode == 0, result.stderr
    lines = [line for line in result.stdout.splitlines() if not line.startswith("# ")]
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def edited(tmp_path, edit, name="headroom.txt"):
    """Copy of the case with one file passed through edit."""
    folder = tmp_path / "case"
    shutil.copytree(CASE, folder)
    path = folder / name
    path.write_text(edit(path.read_text()))
    return folder


def swap(text, first, second):
    return text.replace(first, "\0").replace(second, first).replace("\0", second)


def test_known_table():
    # worst is xa.xm1 at the low peak, 0.150 - 0.140 V
    result = run(CASE)
    assert figures(result) == pytest.approx({"headroom_min_mv": 10.0}, abs=1e-6)
    assert "# smallest at a peak: xdut.xa.xm1 at low, 10.0 mV" in result.stdout
    assert "# xdut.xb.xm1                180.0   320.0    25.0 *" in result.stdout
    assert "# xdut.xa.xm2                350.0   490.0   210.0\n" in result.stdout


@pytest.mark.parametrize("first, second, device, peak", [
    ("point low", "point high", "xdut.xa.xm1", "high"),
    ("n.xdut.xa.xm1", "n.xdut.xb.xm1", "xdut.xb.xm1", "low"),
])
def test_worst_in_both_orders(tmp_path, first, second, device, peak):
    # swap the peaks, or the two devices, so the worst moves
    result = run(edited(tmp_path, lambda text: swap(text, first, second)))
    assert figures(result)["headroom_min_mv"] == pytest.approx(10.0, abs=1e-6)
    assert f"# smallest at a peak: {device} at {peak}, 10.0 mV" in result.stdout


def drop_last_at_high(text):
    before, after = text.split("point high")
    return before + "point high" + after.replace(LAST, "n.xdut.xc.xm2.nsg13_l")


def add_device(text):
    return text.replace(".ends amp", "xm3 out in vss vss sg13_lv_nmos w=1u l=1u\n.ends amp")


@pytest.mark.parametrize("edit, name, reason", [
    (drop_last_at_high, "headroom.txt", "xdut.xb.xm2 has no VDS and vdss at point high"),
    (add_device, "cells.spice", "xdut.xa.xm3 has no VDS and vdss at point idle"),
    (lambda text: text.replace("0.45", "0.4x5", 1), "headroom.txt", "not a number: '0.4x5'"),
    (lambda text: text.replace("vod = -4.98e-01", "vod -4.98e-01"), "headroom.txt",
     "unparsed line 'vod -4.98e-01'"),
    (lambda text: text.replace(FIRST, "n.xdut.x", 1), "headroom.txt", "n.xdut.x is ambiguous"),
    (lambda text: text.replace("0.12 ", "?????????", 1), "headroom.txt",
     "no vdss for xdut.xa.xm1"),
    (lambda text: text.replace("point high", "point top"), "headroom.txt",
     "unparsed line 'point top'"),
    (lambda text: text.replace("vod = 4.98e-01\n", ""), "headroom.txt", "no Vod at point high"),
    (lambda text: "", "headroom.txt", "no title line"),
    (lambda text: text.replace("sg13_lv_nmos w=2u", "sg13_lv_nmox w=2u"), "cells.spice",
     "instance xdut.xa.xm1: no definition of subcircuit sg13_lv_nmox"),
])
def test_bad_input_fails(tmp_path, edit, name, reason):
    result = run(edited(tmp_path, edit, name))
    assert result.returncode != 0
    assert reason in result.stderr


@pytest.mark.parametrize("name", ["headroom.txt", "cells.spice", "run.sp"])
def test_missing_file_fails(tmp_path, name):
    folder = tmp_path / "case"
    shutil.copytree(CASE, folder)
    (folder / name).unlink()
    result = run(folder)
    assert result.returncode != 0
    assert f"{name}: missing file" in result.stderr
