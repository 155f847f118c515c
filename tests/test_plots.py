# Tests of the datasheet curves: known records draw, missing or garbled ones stop the script
import sys

import numpy
import pytest

from scripts_run import ROOT, run_script

sys.path.insert(0, str(ROOT / "scripts"))
import plots  # noqa: E402
from records import RecordError  # noqa: E402

CORNERS = ("tt", "ss_hot")
PNG = b"\x89PNG\r\n\x1a\n"
EXTRACTED = "* The cells of bench x\n* tia_out, extracted by Magic\n.subckt tia_out vi vo vs vr nb pb vdd vddo vss\n.ends\n"
SCHEMATIC = "* The cells of bench x\n* tia_out\n.subckt tia_out vi vo vs vr nb pb vdd vddo vss\n.ends\n"


def wrdata(path, names, *columns):
    """A record as ngspice wrdata writes it with wr_singlescale and wr_vecnames."""
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = ["".join(f" {name:<15}" for name in names)]
    lines += ["".join(f"{value: .10e} " for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")
    (path.parent / "cells.spice").write_text(EXTRACTED)


def complex_record(path, name, frequency, value):
    wrdata(path, ["frequency", name, name], frequency, value.real, value.imag)


def iq_run(folder, temp, vdd, iq, library="mos_tt"):
    """One iq run folder: the header signoff writes, the bench's printed figures, the cells."""
    folder.mkdir(parents=True)
    models = "/kit/libs.tech/ngspice/models"
    folder.joinpath("header.spice").write_text(
        f"* tt temp={temp} vdd={vdd}\n.lib {models}/cornerMOSlv.lib {library}\n"
        f".lib {models}/cornerRES.lib res_typ\n.option seed=1 reltol=1e-4 method=gear\n"
        f".temp {temp}\n.param vdd={vdd}\n")
    folder.joinpath("command.log").write_text(
        f"# running ngspice on corner.sp\n# iq.dat: 2000 samples\niq_ua = {iq}\niq_ratio = 1.0\n")
    folder.joinpath("cells.spice").write_text(EXTRACTED)


@pytest.fixture
def runs(tmp_path):
    """Records of two corners and an iq sweep of three temperatures at both supplies."""
    curves = tmp_path / "curves" / "spec"
    frequency = numpy.logspace(4, 8, 41)
    for scale, corner in enumerate(CORNERS, 1):
        pole = 1j * frequency / (20e6 * scale)
        complex_record(curves / "ac" / corner / "ac_zt.dat", "zt", frequency, -2000 / (1 + pole))
        complex_record(curves / "loop" / corner / "loop_dm.dat", "t", frequency,
                       1e3 / ((1 + 1j * frequency / 1e4) * (1 + pole)))
        wrdata(curves / "noisespec" / corner / "noisespec.dat", ["frequency", "in_pa"],
               frequency, 13 * scale * (1 + frequency / 1e7))
    iq = tmp_path / "iq" / "spec"
    for temp, low, high in ((-40.0, 177.2, 198.8), (27.0, 190.0, 207.0), (125.0, 208.4, 221.3)):
        iq_run(iq / "iq" / f"tt_temp_{temp}_vdd_1.08", temp, 1.08, low)
        iq_run(iq / "iq" / f"tt_temp_{temp}_vdd_1.32", temp, 1.32, high)
    return curves, iq, tmp_path / "out"


def draw(curves, iq, out):
    out.mkdir(exist_ok=True)
    return run_script("plots.py", "--curves", str(curves), "--iq", str(iq),
                      "--corners", ",".join(CORNERS), "--out", str(out))


def test_known_records_draw_every_plot(runs):
    result = draw(*runs)
    assert result.returncode == 0, result.stderr
    for name in ("zt.png", "loop_gain.png", "noise.png", "iq_temp.png"):
        picture = (runs[2] / name).read_bytes()
        assert picture.startswith(PNG)
        assert 5e3 < len(picture) < 60e3


def test_missing_record_fails(runs):
    curves, iq, out = runs
    (curves / "loop" / "ss_hot" / "loop_dm.dat").unlink()
    result = draw(curves, iq, out)
    assert result.returncode != 0
    assert "loop/ss_hot/loop_dm.dat: missing file" in result.stderr
    assert not (out / "loop_gain.png").exists()


def test_missing_corner_folder_fails(runs):
    curves, iq, out = runs
    result = run_script("plots.py", "--curves", str(curves), "--iq", str(iq),
                        "--corners", "tt,ff_cold", "--out", str(out))
    assert result.returncode != 0
    assert "ac/ff_cold/ac_zt.dat: missing file" in result.stderr


@pytest.mark.parametrize("old, new", [("1.0000000000e+04", "1.0000000000e+0x"),
                                      ("in_pa", "onoise"),
                                      ("1.0000000000e+04", "nan")])
def test_garbled_noise_record_fails(runs, old, new):
    curves, iq, out = runs
    path = curves / "noisespec" / "tt" / "noisespec.dat"
    path.write_text(path.read_text().replace(old, new, 1))
    result = draw(curves, iq, out)
    assert result.returncode != 0
    assert "noisespec/tt/noisespec.dat" in result.stderr
    assert not (out / "noise.png").exists()


def test_garbled_zt_record_fails(runs):
    curves, iq, out = runs
    path = curves / "ac" / "tt" / "ac_zt.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:5] + [lines[5].rsplit(" ", 2)[0]] + lines[6:]) + "\n")
    result = draw(curves, iq, out)
    assert result.returncode != 0
    assert "ac/tt/ac_zt.dat:6: 2 columns, expected 3" in result.stderr


def test_frequency_not_increasing_fails(runs):
    curves, _, _ = runs
    path = curves / "ac" / "tt" / "ac_zt.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0], lines[2], lines[1]] + lines[3:]) + "\n")
    with pytest.raises(RecordError, match="not positive and increasing"):
        plots.sweep(path, "zt")


def test_noise_record_short_of_the_span_fails(runs, tmp_path):
    path = tmp_path / "short" / "noisespec.dat"
    wrdata(path, ["frequency", "in_pa"], numpy.logspace(4, 7, 31), numpy.full(31, 13.0))
    with pytest.raises(RecordError, match="not 1e\\+04 to 1e\\+08 Hz"):
        plots.noise_plot([("tt", path)], tmp_path / "noise.png")
    assert not (tmp_path / "noise.png").exists()


def test_unsettled_iq_run_fails(runs):
    curves, iq, out = runs
    log = iq / "iq" / "tt_temp_27.0_vdd_1.32" / "command.log"
    log.write_text(log.read_text().replace("iq_ua = 207.0", "iq_ua = nan"))
    result = draw(curves, iq, out)
    assert result.returncode != 0
    assert "command.log:3: non-finite number 'nan'" in result.stderr
    assert not (out / "iq_temp.png").exists()


def test_iq_run_without_figure_fails(runs):
    _, iq, _ = runs
    log = iq / "iq" / "tt_temp_27.0_vdd_1.08" / "command.log"
    log.write_text("# running ngspice on corner.sp\n")
    with pytest.raises(RecordError, match="0 iq_ua lines"):
        plots.iq_point(log.parent)


def test_iq_point_reads_header_and_figure(runs):
    _, iq, _ = runs
    assert plots.iq_point(iq / "iq" / "tt_temp_-40.0_vdd_1.32") == ("mos_tt", -40.0, 1.32, 198.8)
    assert plots.iq_point(iq / "iq" / "tt_temp_125.0_vdd_1.08") == ("mos_tt", 125.0, 1.08, 208.4)


def test_iq_with_mismatch_fails(runs, tmp_path):
    folder = tmp_path / "mismatch"
    iq_run(folder, 27.0, 1.08, 190.0, library="mos_tt_mismatch")
    other = tmp_path / "nominal"
    iq_run(other, 27.0, 1.32, 207.0)
    with pytest.raises(RecordError, match="mos_tt_mismatch"):
        plots.iq_temp_plot([folder, other], tmp_path / "iq.png")


def test_iq_one_supply_fails(runs, tmp_path):
    _, iq, _ = runs
    folders = sorted((iq / "iq").glob("*_vdd_1.08"))
    with pytest.raises(RecordError, match="0 runs at 1.32 V"):
        plots.iq_temp_plot(folders, tmp_path / "iq.png")
    assert not (tmp_path / "iq.png").exists()


def test_iq_twice_at_one_point_fails(runs, tmp_path):
    _, iq, _ = runs
    twin = tmp_path / "twin"
    iq_run(twin, 27.0, 1.08, 191.0)
    with pytest.raises(RecordError, match="two runs at 27 C and 1.08 V"):
        plots.iq_temp_plot(sorted((iq / "iq").glob("*")) + [twin], tmp_path / "iq.png")


def test_view_read_from_the_cells(tmp_path):
    (tmp_path / "cells.spice").write_text(EXTRACTED)
    assert plots.run_view(tmp_path) == "tia_out extracted"
    (tmp_path / "cells.spice").write_text(SCHEMATIC)
    assert plots.run_view(tmp_path) == "tia_out schematic"
    (tmp_path / "cells.spice").write_text("* The cells of bench x\n.subckt tia_fb a b vss\n.ends\n")
    with pytest.raises(RecordError, match="no subcircuit tia_out"):
        plots.run_view(tmp_path)


def test_mixed_views_fail(runs):
    curves, iq, out = runs
    (curves / "ac" / "ss_hot" / "cells.spice").write_text(SCHEMATIC)
    result = draw(curves, iq, out)
    assert result.returncode != 0
    assert "mixed views: tia_out extracted, tia_out schematic" in result.stderr


def test_phase_of_a_pole_about_its_reference():
    # an inverting pole is 135 deg at its corner when read about 180, -225 about -180;
    # three poles pass -180 without a wrap
    frequency = numpy.logspace(3, 9, 601)
    inverting = -1 / (1 + 1j * frequency / 1e6)
    at_pole = numpy.argmin(abs(frequency - 1e6))
    assert plots.phase_deg(inverting, 180)[at_pole] == pytest.approx(135, abs=1e-6)
    assert plots.phase_deg(inverting, -180)[at_pole] == pytest.approx(-225, abs=1e-6)
    three = 1 / (1 + 1j * frequency / 1e6) ** 3
    assert plots.phase_deg(three, 0)[at_pole] == pytest.approx(-135, abs=1e-6)
    assert plots.phase_deg(three, 0)[-1] == pytest.approx(-270, abs=0.2)
