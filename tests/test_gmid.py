"""gm/ID lookup tests"""

import csv
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import gmid  # noqa: E402

STEPS = 21


def synthetic_rows(l_um, scale):
    # dip from 21 to 20.5, peak 23 at 0.1 V, then fall as 25 - 20 vgs
    rows = []
    for step in range(STEPS):
        vgs = 0.05 * step
        gm_id = 25 - 20 * vgs if step >= 2 else 21 - 10 * vgs
        rows.append({
            "l_um": l_um, "vds": 0.4, "vgs": vgs,
            "id_per_w": scale * (3 * vgs + 1), "gm_id": gm_id,
            "gm_gds": 40 + 10 * vgs, "ft_hz": 1e9 * vgs,
            "vdss": 0.1 + 0.2 * vgs, "vth": 0.35,
            "sid_per_w": 1e-24 * (1 + vgs), "sfl_per_w": 1e-22 * (2 + vgs),
        })
    return rows


def write_table(path, rows, columns=gmid.COLUMNS):
    # write rows in falling gate voltage
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns, extrasaction="ignore")
        writer.writeheader()
        for row in sorted(rows, key=lambda row: -row["vgs"]):
            writer.writerow(row)


@pytest.fixture
def table(tmp_path, monkeypatch):
    # forbid ngspice
    def no_sweep(*arguments, **keywords):
        raise AssertionError("lookup ran a sweep")
    monkeypatch.setattr(gmid, "run_sweep", no_sweep)
    path = gmid.table_path(tmp_path, "nmos", "tt", 27)
    write_table(path, synthetic_rows(1.0, 1.0) + synthetic_rows(2.0, 10.0))
    return path


def test_interpolates_strong_inversion_side(table):
    point = gmid.lookup("nmos", 1.0, 0.4, 12, out=table.parent)
    assert point["vgs"] == pytest.approx(0.65, rel=1e-9)
    assert point["id_per_w"] == pytest.approx(2.95, rel=1e-9)
    assert point["gm_gds"] == pytest.approx(46.5, rel=1e-9)
    assert point["ft_hz"] == pytest.approx(6.5e8, rel=1e-9)
    assert point["vdss"] == pytest.approx(0.23, rel=1e-9)
    assert point["sfl_per_w"] == pytest.approx(2.65e-22, rel=1e-9)
    point = gmid.lookup("nmos", 1.0, 0.4, 20.75, out=table.parent)
    assert point["vgs"] == pytest.approx(0.2125, rel=1e-9)


def test_selects_length(table):
    point = gmid.lookup("nmos", 2.0, 0.4, 12, out=table.parent)
    assert point["id_per_w"] == pytest.approx(29.5, rel=1e-9)
    assert point["l_um"] == 2.0


@pytest.mark.parametrize("gm_id", [24.0, 4.0])
def test_out_of_range_gm_id_raises(table, gm_id):
    with pytest.raises(gmid.GmidError, match="outside"):
        gmid.lookup("nmos", 1.0, 0.4, gm_id, out=table.parent)


def test_missing_curve_raises(table):
    with pytest.raises(gmid.GmidError, match="no curve"):
        gmid.lookup("nmos", 5.0, 0.4, 12, out=table.parent)
    with pytest.raises(gmid.GmidError, match="no curve"):
        gmid.lookup("nmos", 1.0, 0.6, 12, out=table.parent)


def test_unknown_device_raises(table):
    with pytest.raises(gmid.GmidError, match="unknown device"):
        gmid.lookup("nokit", 1.0, 0.4, 12, out=table.parent)


def test_missing_column_raises(table):
    columns = [name for name in gmid.COLUMNS if name != "gm_gds"]
    write_table(table, synthetic_rows(1.0, 1.0), columns)
    with pytest.raises(gmid.GmidError, match="missing columns"):
        gmid.lookup("nmos", 1.0, 0.4, 12, out=table.parent)


def test_garbled_value_raises(table):
    text = table.read_text().splitlines()
    fields = text[3].split(",")
    fields[4] = "garbled"
    text[3] = ",".join(fields)
    table.write_text("\n".join(text) + "\n")
    with pytest.raises(gmid.GmidError, match="unparsed"):
        gmid.lookup("nmos", 1.0, 0.4, 12, out=table.parent)


def test_short_row_raises(table):
    with table.open("a") as handle:
        handle.write("1.0,0.4,1.5\n")
    with pytest.raises(gmid.GmidError, match="unparsed"):
        gmid.lookup("nmos", 1.0, 0.4, 12, out=table.parent)


def test_long_row_raises(table):
    with table.open("a") as handle:
        handle.write(",".join(["1"] * (len(gmid.COLUMNS) + 1)) + "\n")
    with pytest.raises(gmid.GmidError, match="unparsed"):
        gmid.lookup("nmos", 1.0, 0.4, 12, out=table.parent)


def test_empty_table_raises(table):
    table.write_text("")
    with pytest.raises(gmid.GmidError, match="missing columns"):
        gmid.lookup("nmos", 1.0, 0.4, 12, out=table.parent)


def test_missing_table_runs_sweep(tmp_path, monkeypatch):
    # stand in for ngspice
    calls = []

    def fake_sweep(device, corner, temp, out):
        calls.append((device, corner, temp))
        path = gmid.table_path(out, device, corner, temp)
        write_table(path, synthetic_rows(1.0, 1.0))
        return path
    monkeypatch.setattr(gmid, "run_sweep", fake_sweep)
    point = gmid.lookup("pmos", 1.0, -0.4, 12, corner="ss", temp=125, out=tmp_path)
    assert calls == [("pmos", "ss", 125)]
    assert point["vgs"] == pytest.approx(0.65, rel=1e-9)
