# Tests of the supply current's reader, branch by branch
import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import power  # noqa: E402
from records import RecordError  # noqa: E402

CASE = ROOT / "tests" / "cases" / "power"
# the case's blocks: a pmos with its source on vdd (100 uA), an nmos with its drain on vdd
# (50 uA, its name cut by show), resistors with vdd at their first end (ibody -30 uA) and at
# their second (ibody +20 uA), and two instances of a block with one pmos tail (115 uA each);
# 10 uA of bias source, 440 uA from the supply in all
GROUPS = {
    "blocka": (("main", ("xsource", "xfollowerwithalongname")), ("resistors", ("xrtop", "xrbot"))),
    "blockb": (("tail", ("xtail",)),),
}


def copied(tmp_path, old=None, new="", name="power.txt"):
    """The case in a fresh folder, with one edit to one of its files."""
    folder = tmp_path / "case"
    shutil.copytree(CASE, folder)
    if old is not None:
        path = folder / name
        text = path.read_text()
        assert old in text
        path.write_text(text.replace(old, new, 1))
    return folder


def test_branches_known_split():
    vdd, idd, bias, table = power.branches(str(CASE), GROUPS)
    assert (vdd, idd, bias) == pytest.approx((1.2, 440e-6, 10e-6))
    assert [(block, branch) for block, branch, _, _ in table] == [
        ("xa", "main"), ("xa", "resistors"), ("xb1", "tail"), ("xb2", "tail")]
    # the pmos and nmos signs, and each resistor's end, each counted once
    assert [current for _, _, current, _ in table] == pytest.approx([150e-6, 50e-6, 115e-6, 115e-6],
                                                                    rel=1e-9)
    assert power.check_sum(idd, [bias] + [current for _, _, current, _ in table]) == pytest.approx(440e-6)


@pytest.mark.parametrize("cell, nets, value, expected", [
    ("sg13_lv_pmos", ["d", "g", "vdd", "vdd"], 1e-4, 1e-4),
    ("sg13_lv_pmos", ["vdd", "g", "s", "vdd"], 1e-4, -1e-4),
    ("sg13_lv_nmos", ["vdd", "g", "s", "vss"], 5e-5, 5e-5),
    ("sg13_lv_nmos", ["d", "g", "vdd", "vss"], 5e-5, -5e-5),
    ("rppd", ["vdd", "b", "vss"], -3e-5, 3e-5),
    ("rppd", ["b", "vdd", "vss"], 2e-5, 2e-5),
    ("rppd", ["vdd", "vdd", "vss"], 2e-5, 0.0),
])
def test_supply_current_signs(cell, nets, value, expected):
    assert power.supply_current(cell, nets, value) == pytest.approx(expected)


def test_check_sum_fails_on_a_branch_counted_twice():
    with pytest.raises(RecordError, match="branches add to"):
        power.check_sum(440e-6, [10e-6, 150e-6, 50e-6, 115e-6, 115e-6, 115e-6])
    with pytest.raises(RecordError, match="branches add to"):
        power.check_sum(440e-6, [10e-6, 150e-6, 50e-6, 115e-6])


def post(folder, monkeypatch, capsys):
    """The post script's main on a folder with the case's branches: its exit and its output."""
    monkeypatch.setattr(power, "BRANCHES", GROUPS)
    monkeypatch.setattr(sys, "argv", ["power.py", "--dir", str(folder)])
    try:
        power.main()
        code = 0
    except SystemExit as stop:
        code = stop.code
    return code, capsys.readouterr()


def test_post_script_prints_power(monkeypatch, capsys):
    # 440 uA from 1.2 V
    code, output = post(CASE, monkeypatch, capsys)
    assert code == 0
    lines = [line for line in output.out.splitlines() if not line.startswith("# ")]
    assert dict(line.split(" = ") for line in lines) == {"p_mw": "0.528", "idd_ma": "0.44"}
    assert "# xb2          tail" in output.out


@pytest.mark.parametrize("old, new, name, reason", [
    ("power at the end of a power-up\n", "", "power.txt", "no title line"),
    ("idd = 4.4000000000e-04\n", "", "power.txt", "no idd"),
    ("idd = 4.4000000000e-04", "idd = 4.4x00000000e-04", "power.txt", "not a number"),
    ("idd = 4.4000000000e-04", "idd = nan", "power.txt", "non-finite"),
    ("                 0.0001", "              ?????????", "power.txt", "no ids for xa.xsource"),
    ("      ibody              -3e-05", "      ibody              ?????????", "power.txt",
     "no ibody for xa.xrtop"),
    ("        ids              0.000115              0.000115", "        ids              0.000115",
     "power.txt", "1 values for 2 devices"),
    ("vsupply = 1.2000000000e+00\n", "vsupply = 1.2000000000e+00\nsomething else\n", "power.txt",
     "unparsed line"),
    # a device on vdd that no branch names, and a branch device moved off vdd
    ("xsink b a vss vss", "xsink b a vdd vss", "cells.spice", "xa.xsink draws from vdd"),
    ("xtail b b vdd vdd", "xtail b b vss vdd", "cells.spice", "'tail': xtail not on vdd"),
])
def test_bad_input_fails(tmp_path, old, new, name, reason):
    folder = copied(tmp_path, old, new, name)
    with pytest.raises(RecordError, match=reason):
        power.branches(str(folder), GROUPS)


def test_branch_that_does_not_add_up_fails(tmp_path, monkeypatch, capsys):
    # the supply's current no longer matches its branches
    folder = copied(tmp_path, "idd = 4.4000000000e-04", "idd = 8.8000000000e-04")
    vdd, idd, bias, table = power.branches(str(folder), GROUPS)
    with pytest.raises(RecordError, match="branches add to 440.00 uA against the supply's 880.00 uA"):
        power.check_sum(idd, [bias] + [current for _, _, current, _ in table])
    code, _ = post(folder, monkeypatch, capsys)
    assert code is not None and "branches add to" in str(code)


def test_missing_record_fails(tmp_path, monkeypatch, capsys):
    folder = copied(tmp_path)
    (folder / "power.txt").unlink()
    with pytest.raises(RecordError, match="missing file"):
        power.branches(str(folder), GROUPS)
    code, _ = post(folder, monkeypatch, capsys)
    assert "missing file" in str(code)


def test_block_without_branches_fails():
    with pytest.raises(RecordError, match="its block blockb has no branches"):
        power.branches(str(CASE), {"blocka": GROUPS["blocka"]})


def test_project_branches_name_each_device_once():
    # each tia block's branches name distinct devices of that block's netlist
    cells, _ = power.circuit([str(ROOT / "cells" / f"{cell}.spice") for cell in power.BRANCHES])
    for block, branches in power.BRANCHES.items():
        members = [member for _, names in branches for member in names]
        assert len(members) == len(set(members)), block
        instances = {words[0] for words in cells[block][1]}
        assert set(members) <= instances, block
