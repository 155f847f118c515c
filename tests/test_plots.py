# Tests of the datasheet curves: known records draw, missing or garbled ones stop the script
import re
import sys

import numpy
import pytest

from scripts_run import ROOT, run_script

sys.path.insert(0, str(ROOT / "scripts"))
import plots  # noqa: E402
import sweeps  # noqa: E402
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


def h3_dbc(corner, vpp):
    """THD of the made-up thd runs: 40 dB a decade of amplitude, 6 dB worse at ss_hot."""
    return -60 + 40 * numpy.log10(vpp) + (6 if corner == "ss_hot" else 0)


def thd_run(folder, vpp, h3, vref=None):
    """One thdamp run folder: four periods of 1 MHz at vpp with its third harmonic h3 dBc."""
    folder.mkdir(parents=True)
    time = numpy.arange(256) / 64e6
    peak = vpp / 2
    vod = -peak * numpy.sin(2e6 * numpy.pi * time) + peak * 10 ** (h3 / 20) * numpy.sin(6e6 * numpy.pi * time)
    wrdata(folder / "thd_vod.dat", ["time", "vod"], time, vod)
    vref = peak if vref is None else vref
    folder.joinpath("thd_ref.txt").write_text(f"f0 = 1e6\nperiods = 4\nvref = {vref:.10e}\n")


def model_table(path, date="2026-12-25"):
    """doc/sweeps.md as make sweeps writes it, the model's THD 3 dB under the made-up runs'
    wherever both have a point; a corner that these tests do not use has failed runs."""
    thd = {(corner, vpp): {"thd_db": h3_dbc(corner, vpp) - 3, "vpp": vpp}
           for corner in CORNERS for vpp in sweeps.AMPLITUDES}
    path.write_text(sweeps.report(thd, {}, [], path.parent / "fit", date, "tia_out extracted"))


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
    thd = tmp_path / "thd" / "spec"
    for corner in CORNERS:
        for vpp in plots.AMPLITUDES:
            thd_run(thd / "thdamp" / f"{corner}_vpp_{vpp:g}", vpp, h3_dbc(corner, vpp))
    model_table(tmp_path / "sweeps.md")
    return curves, iq, tmp_path / "out"


def draw(curves, iq, out, *extra):
    out.mkdir(exist_ok=True)
    thd = curves.parent.parent / "thd" / "spec"
    return run_script("plots.py", "--curves", str(curves), "--iq", str(iq), "--thd", str(thd),
                      "--model-thd", str(curves.parent.parent / "sweeps.md"),
                      "--corners", ",".join(CORNERS), "--out", str(out), *extra)


def test_known_records_draw_every_plot(runs):
    result = draw(*runs)
    assert result.returncode == 0, result.stderr
    for name in ("zt.png", "loop_gain.png", "noise.png", "iq_temp.png", "thd_transistors.png"):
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
    result = run_script("plots.py", "--curves", str(curves), "--iq", str(iq), "--thd", str(curves),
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


THREE = """* The cells of bench ac
* tia_fb, extracted by Magic
.subckt tia_fb ap bp an bn glo vdd vss
.ends tia_fb
* tia_inp, extracted by the project
* tia_inp
.subckt tia_inp inp inn o1p o1n cmc nb pb ncas pcas glo vdd vss
.ends tia_inp
* tia_out, extracted by Magic
.subckt tia_out vi vo vs vr nb pb vdd vddo vss
.ends tia_out
* tia_bias
.subckt tia_bias ibias nb pb vdd vss
.ends tia_bias
"""


def test_view_of_three_drawn_blocks(tmp_path):
    # the project's extraction carries a second comment line under signoff's
    (tmp_path / "cells.spice").write_text(THREE)
    assert plots.run_view(tmp_path) == "tia_out, tia_fb, tia_inp extracted"
    # tia_fb from its schematic: its comment names no extraction
    (tmp_path / "cells.spice").write_text(THREE.replace("* tia_fb, extracted by Magic", "* tia_fb"))
    assert plots.run_view(tmp_path) == "tia_out, tia_inp extracted; tia_fb schematic"
    # a block's extraction comment does not count for the block below it
    (tmp_path / "cells.spice").write_text(THREE.replace("* tia_out, extracted by Magic\n", ""))
    assert plots.run_view(tmp_path) == "tia_fb, tia_inp extracted; tia_out schematic"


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


def test_thd_runs_read_back(runs):
    curves, _, _ = runs
    found = plots.thd_runs(curves.parent.parent / "thd" / "spec" / "thdamp", CORNERS)
    assert sorted(found) == sorted((corner, vpp) for corner in CORNERS for vpp in plots.AMPLITUDES)
    assert found["tt", 1.0] == pytest.approx(-60, abs=0.01)
    assert found["tt", 0.2] == pytest.approx(-60 + 40 * numpy.log10(0.2), abs=0.01)
    assert found["ss_hot", 1.4] == pytest.approx(-54 + 40 * numpy.log10(1.4), abs=0.01)


def test_model_thd_read_from_the_sweeps_report(runs, tmp_path):
    model, date = plots.model_thd(tmp_path / "sweeps.md", CORNERS)
    assert date == "2026-12-25"
    # the report rounds to 0.1 dB; 0.5 Vpp is not among the model's amplitudes
    assert model["tt", 1.0] == pytest.approx(-63, abs=0.05)
    assert model["ss_hot", 0.1] == pytest.approx(h3_dbc("ss_hot", 0.1) - 3, abs=0.05)
    assert ("tt", 0.5) not in model and ("ff_cold", 1.0) not in model


def test_difference_is_transistors_less_model():
    transistors = {("tt", vpp): -79.5 for vpp in plots.AMPLITUDES}
    model = {("tt", 1.0): -76.4, ("tt", 1.4): -80.0}
    line = plots.thd_table(transistors, model, ["tt"])[2]
    assert "-79.5 / -76.4 (-3.1)" in line and "-79.5 / -80.0 (+0.5)" in line
    assert line.count("/ -") == 5 and "-79.5 / - |" in line


def test_missing_thd_run_fails(runs):
    curves, iq, out = runs
    thd = curves.parent.parent / "thd" / "spec" / "thdamp"
    for path in (thd / "ss_hot_vpp_1.4").iterdir():
        path.unlink()
    (thd / "ss_hot_vpp_1.4").rmdir()
    result = draw(curves, iq, out)
    assert result.returncode != 0
    assert "no thd run at ss_hot 1.4 Vpp" in result.stderr
    assert not (out / "thd_transistors.png").exists()


def test_thd_run_at_another_amplitude_fails(runs, tmp_path):
    # a run whose deck kept 1.0 Vpp whatever its vpp
    folder = tmp_path / "one" / "tt_vpp_0.2"
    thd_run(folder, 1.0, -60)
    with pytest.raises(RecordError, match="driven for 1 Vpp, not 0.2 Vpp"):
        plots.thd_runs(folder.parent, ["tt"], [0.2])


def test_garbled_thd_record_fails(runs):
    curves, iq, out = runs
    path = curves.parent.parent / "thd" / "spec" / "thdamp" / "tt_vpp_0.5" / "thd_vod.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:9] + [lines[9].replace("e", "x", 1)] + lines[10:]) + "\n")
    result = draw(curves, iq, out)
    assert result.returncode != 0
    assert "tt_vpp_0.5/thd_vod.dat:10: not a number" in result.stderr


@pytest.mark.parametrize("old, new, reason", [
    ("| tt | -", "| tt | x", "not a number: 'x"),
    ("Made by `make sweeps` on", "Made on", "0 'Made by"),
    ("## THD against output amplitude", "## THD", "0 headings"),
    ("| corner | 0.1 Vpp", "| corner | 0.1 V", "not a 'corner | V Vpp' header"),
])
def test_garbled_model_table_fails(runs, tmp_path, old, new, reason):
    path = tmp_path / "sweeps.md"
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new, 1))
    with pytest.raises(RecordError, match=re.escape(reason)):
        plots.model_thd(path, CORNERS)


def test_model_table_missing_fails(runs, tmp_path):
    curves, iq, out = runs
    (tmp_path / "sweeps.md").unlink()
    result = draw(curves, iq, out)
    assert result.returncode != 0
    assert "sweeps.md: missing file" in result.stderr


def mismatch_run(spec, point, values, nominal=None, library="mos_ss", temp=-40.0, vdd=1.08):
    """An iq mismatch run: POINT_sample_N folders with the given Iq, and the nominal POINT."""
    for seed, value in enumerate(values, 1):
        iq_run(spec / "iq" / f"{point}_sample_{seed}", temp, vdd, value, library=f"{library}_mismatch")
    if nominal is not None:
        iq_run(spec / "iq" / point, temp, vdd, nominal, library=library)
    return spec


@pytest.mark.parametrize("values", [(150.0, 181.0, 203.0), (203.0, 181.0, 150.0)])
def test_iq_samples_read_by_seed(tmp_path, values):
    spec = mismatch_run(tmp_path / "spec", "ss_cold_vdd_1.08", values, nominal=177.6)
    point, view, nominal, samples = plots.iq_samples(spec / "iq")
    assert (point, view, nominal) == ("ss_cold_vdd_1.08", "tia_out extracted", 177.6)
    assert samples == dict(enumerate(values, 1))
    assert (min(samples.values()), max(samples.values())) == (150.0, 203.0)


def test_iq_mismatch_histogram_drawn(tmp_path, runs):
    curves, iq, out = runs
    low = mismatch_run(tmp_path / "low", "ss_cold_vdd_1.08", (146.4, 170.2, 203.1), nominal=177.6)
    high = mismatch_run(tmp_path / "high", "ff_hot_vdd_1.32", (214.6, 251.4), nominal=234.9,
                        library="mos_ff", temp=125.0, vdd=1.32)
    result = draw(curves, iq, out, "--iq-mismatch", str(low), "--iq-mismatch", str(high))
    assert result.returncode == 0, result.stderr
    assert "ss_cold_vdd_1.08 (tia_out extracted): 3 samples, 146.4 to 203.1 uA" in result.stdout
    assert "ff_hot_vdd_1.32 (tia_out extracted): 2 samples, 214.6 to 251.4 uA" in result.stdout
    assert (out / "iq_mismatch.png").read_bytes().startswith(PNG)


def test_iq_mismatch_of_one_sample_fails(tmp_path):
    spec = mismatch_run(tmp_path / "spec", "ss_cold_vdd_1.08", (150.0,))
    with pytest.raises(RecordError, match="1 mismatch samples"):
        plots.iq_samples(spec / "iq")


def test_iq_mismatch_of_two_corners_fails(tmp_path):
    spec = mismatch_run(tmp_path / "spec", "ss_cold_vdd_1.08", (150.0, 160.0))
    iq_run(spec / "iq" / "ss_cold_vdd_1.08_sample_3", -40.0, 1.32, 170.0, library="mos_ss_mismatch")
    with pytest.raises(RecordError, match="2 corners"):
        plots.iq_samples(spec / "iq")


def test_iq_mismatch_garbled_sample_fails(tmp_path):
    spec = mismatch_run(tmp_path / "spec", "ss_cold_vdd_1.08", (150.0, 160.0))
    log = spec / "iq" / "ss_cold_vdd_1.08_sample_2" / "command.log"
    log.write_text(log.read_text().replace("iq_ua = 160.0", "iq_ua = 1x0"))
    with pytest.raises(RecordError, match="sample_2/command.log"):
        plots.iq_samples(spec / "iq")


def test_iq_mismatch_of_mixed_views_fails(tmp_path):
    low = mismatch_run(tmp_path / "low", "ss_cold_vdd_1.08", (150.0, 160.0))
    high = mismatch_run(tmp_path / "high", "ff_hot_vdd_1.32", (220.0, 250.0), library="mos_ff")
    (high / "iq" / "ff_hot_vdd_1.32_sample_1" / "cells.spice").write_text(SCHEMATIC)
    with pytest.raises(RecordError, match="mixed views"):
        plots.iq_samples(high / "iq")
    (high / "iq" / "ff_hot_vdd_1.32_sample_2" / "cells.spice").write_text(SCHEMATIC)
    sets = [plots.iq_samples(low / "iq"), plots.iq_samples(high / "iq")]
    with pytest.raises(RecordError, match="iq mismatch runs of mixed views"):
        plots.iq_mismatch_plot(sets, tmp_path / "iq.png")
    assert not (tmp_path / "iq.png").exists()
