# Tests of the error budget's arithmetic
import math
import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import budget  # noqa: E402
from records import RecordError  # noqa: E402

CASE = ROOT / "tests" / "cases" / "noisesplit"


def test_open_loop_gain_and_zt_error():
    # A1 1000, G 5, T 4: the local loop keeps 4/5 of G
    a0 = budget.open_loop_gain(1000, 5, 4)
    assert a0 == pytest.approx(4000)
    assert budget.zt_error_pct(a0) == pytest.approx(0.275)
    # 66 dB gives the 0.55 % of the architecture
    assert budget.zt_error_pct(10 ** (66 / 20)) == pytest.approx(0.5513, abs=1e-4)


def test_three_sigma_sum():
    # random 3 and 4 add to 5 before the factor 3; systematic terms add in magnitude
    assert budget.three_sigma_sum([3, 4], [-2, 1]) == pytest.approx(18)
    assert budget.three_sigma_sum([], [2.5]) == pytest.approx(2.5)


@pytest.mark.parametrize("delta_p, delta_n, gm_id_p, gm_id_n, change", [
    (0.1, 0.0, 10, 10, 0.05),
    (0.1, -0.1, 10, 10, 0.0),
    (0.1, 0.0, 10, 30, 0.075),
    (0.0, 0.1, 10, 30, 0.025),
])
def test_shared_change(delta_p, delta_n, gm_id_p, gm_id_n, change):
    # the side with the lower gm/ID moves the balance less
    assert budget.shared(delta_p, delta_n, gm_id_p, gm_id_n) == pytest.approx(change)


def test_shared_sigma():
    assert budget.shared_sigma(0.03, 0.04, 10, 10) == pytest.approx(0.025)
    assert budget.shared_sigma(0.04, 0.0, 10, 30) == pytest.approx(0.03)
    assert budget.shared_sigma(0.0, 0.04, 10, 30) == pytest.approx(0.01)


def test_mirror_sigma():
    # two 4 um2 NMOS at gm/ID 10: 39 mV/V and 0.5 % per um, over sqrt(2)
    expected = math.hypot(10 * 3.9e-3, 5e-3) * math.sqrt(2 / 4)
    assert budget.mirror_sigma("nmos", 10, (4, 1), (4, 1)) == pytest.approx(expected)
    assert budget.mirror_sigma("nmos", 10, (4, 1), (4, 1)) == pytest.approx(0.02780, abs=1e-5)


def test_rppd_and_parallel():
    # the feedback resistor of tia_fb is 2.000 kohm at typical
    assert budget.rppd(2, 15.21) == pytest.approx(2000, abs=0.5)
    assert budget.parallel(2.0, 2.0) == pytest.approx(1.0)
    assert budget.parallel(1.0, 2.0, 2.0) == pytest.approx(0.5)


@pytest.mark.parametrize("value, expected", [
    (0.3, [(0.2, 0.5), (0.4, 0.5)]),
    (0.55, [(0.4, 0.25), (0.6, 0.75)]),
    (0.4, [(0.4, 1.0)]),
    (0.9, [(0.6, 1.0)]),
    (0.1, [(0.2, 1.0)]),
])
def test_bracket(value, expected):
    result = budget.bracket((0.2, 0.4, 0.6), value)
    assert [point for point, _ in result] == [point for point, _ in expected]
    assert [weight for _, weight in result] == pytest.approx([weight for _, weight in expected])


def test_noise_parts_known_split():
    # 3 and 4 of 50 nV/rtHz, inoise 10 pA: Id noise 12 and 16 pA/rtHz
    devices, total, refer = budget.noise_parts(CASE)
    assert total == pytest.approx(5e-8)
    assert refer == pytest.approx(4e-4)
    assert sorted(devices) == ["onoise_n.xdut.xfb.xrf1p.nr1", "onoise_n.xdut.xinp.xm1.nsg13_lv_pmos"]
    split = {budget.noise_row(device): value * refer for device, value in devices.items()}
    assert split == pytest.approx({"feedback resistors": 16e-12, "stage-1 pair": 12e-12})


@pytest.mark.parametrize("old, new, reason", [
    ("onoise_spectrum = 5.0", "onoise_spectrum = 6.0", "device parts add to"),
    ("= 3.0000000000e-08", "= 3.0x00000000e-08", "not a number"),
    ("= 3.0000000000e-08", "= nan", "non-finite"),
    ("inoise_spectrum = ", "inoise_spectrum ", "unparsed line"),
    ("onoise_spectrum = 5.0000000000e-08\n", "", "no frequency, onoise_spectrum or inoise_spectrum"),
])
def test_noise_parts_bad_input_fails(tmp_path, old, new, reason):
    shutil.copytree(CASE, tmp_path / "case")
    path = tmp_path / "case" / "noise_parts.txt"
    path.write_text(path.read_text().replace(old, new, 1))
    with pytest.raises((budget.BudgetError, RecordError), match=reason):
        budget.noise_parts(tmp_path / "case")


def test_noise_parts_missing_file_fails(tmp_path):
    with pytest.raises(budget.BudgetError, match="missing file"):
        budget.noise_parts(tmp_path)


def test_noise_row_unknown_device_fails():
    with pytest.raises(budget.BudgetError, match="in no noise row"):
        budget.noise_row("onoise_rload")


# the output stage's Iq

IQ_LOG = ROOT / "tests" / "cases" / "iq_log"


def test_copy_sensitivity():
    # gm/ID 17 on both output devices and 8 kohm at the gate: 8.5 / V in series, 6.8 % per uA
    assert budget.copy_sensitivity(17, 17, 8000) * 1e-6 == pytest.approx(0.068)
    # the two devices' gm/ID add in series, in either order
    assert budget.copy_sensitivity(10, 30, 8000) == pytest.approx(7.5 * 8000)
    assert budget.copy_sensitivity(30, 10, 8000) == pytest.approx(7.5 * 8000)


def test_device_and_gate_sigmas():
    # one 4 um2 NMOS at gm/ID 10: 3.9 mV and 0.5 % over 2 um
    assert budget.device_sigma("nmos", 10, (4, 1)) == pytest.approx(math.hypot(0.039, 0.005) / 2)
    assert budget.vgs_sigma("nmos", 10, (4, 1)) == pytest.approx(math.hypot(3.9e-3, 0.5e-3) / 2)
    # a pair's ratio error is two devices' in power
    assert budget.mirror_sigma("pmos", 12, (19.2, 0.42), (19.2, 0.42)) == pytest.approx(
        math.sqrt(2) * budget.device_sigma("pmos", 12, (19.2, 0.42)))


class Part:
    """A device as the Iq arithmetic reads it."""

    def __init__(self, gm, current=35e-6, gds=1e-12, kind="nmos", silicon_gds=None):
        self.gm, self.current, self.gds, self.kind = gm, current, gds, kind
        self.gm_id = gm / current
        self.silicon_gds = gds if silicon_gds is None else silicon_gds

    def nmos_gds(self):
        return self.silicon_gds


def output_stage():
    """Output devices at gm/ID 17 and 200 uA, replicas of 1 mS, copies of 0.4 mS with no
    output conductance."""
    return {"xoutp.xmp": Part(3.4e-3, 200e-6, kind="pmos"), "xoutp.xmn": Part(3.4e-3, 200e-6),
            "xoutp.xmpr": Part(1e-3, 55e-6, kind="pmos"), "xoutp.xmnr": Part(1e-3, 47e-6),
            "xoutp.xcpp": Part(0.4e-3, kind="pmos"), "xoutp.xcpn": Part(0.4e-3, kind="pmos"),
            "xoutp.xcnn": Part(0.4e-3), "xoutp.xcnp": Part(0.4e-3)}


def test_copy_offset_known_answer_and_sign():
    # 1 mV at a copy's gate moves its current by 0.4 uA; each gate sees Rmu and the replica's
    # 1 kohm, and the output devices' gm/ID 17 add in series (8.5 / V)
    rmu = budget.rppd(*budget.sizes()["xoutp.xrmp"][1:])
    expected = 100 * 8.5 * (rmu + 1000.0) * 0.4e-6
    print(f"Rmu {rmu:.0f} ohm: {expected:.3f} % per mV")
    devices = output_stage()
    # the pmos copy at gp sources less: gp falls and Iq rises; the nmos copy at gn sinks more:
    # gn falls and Iq falls; the far copies the other way
    assert budget.copy_offset_pct(devices, "xcpp", 1.0) == pytest.approx(expected)
    assert budget.copy_offset_pct(devices, "xcnn", 1.0) == pytest.approx(-expected)
    assert budget.copy_offset_pct(devices, "xcpn", 1.0) == pytest.approx(-expected)
    assert budget.copy_offset_pct(devices, "xcnp", 1.0) == pytest.approx(expected)
    assert budget.copy_offset_pct(devices, "xcpp", 2.0) == pytest.approx(2 * expected)


def test_systematic_levels_known_answer():
    # the far nmos copy 32 mV above the near one, with 16.5 uS, sinks 0.53 uA more from gp:
    # gp falls and Iq rises; the far pmos copy 10 mV below the near one, with 20 uS, sources
    # 0.2 uA less into gn: Iq falls. Replicas at their devices' VDS add nothing
    devices = output_stage()
    devices["xoutp.xcnp"].gds, devices["xoutp.xcpn"].gds = 16.5e-6, 20e-6
    vds = {"xoutp.xcnn": 0.363, "xoutp.xcnp": 0.395, "xoutp.xcpp": 0.433, "xoutp.xcpn": 0.423,
           "xoutp.xmp": 0.8, "xoutp.xmpr": 0.8, "xoutp.xmn": 0.4, "xoutp.xmnr": 0.4}
    rmu = budget.rppd(*budget.sizes()["xoutp.xrmp"][1:])
    sensitivity = 8.5 * (rmu + 1000.0)
    copies, replicas = budget.iq_systematic(devices, vds)["model"]
    assert copies == pytest.approx(100 * sensitivity * (0.032 * 16.5e-6 - 0.010 * 20e-6))
    assert replicas == pytest.approx(0.0)
    # MP 40 mV above its replica with 2 uS over 200 uA: 0.04 %, half of it through the balance
    devices["xoutp.xmp"].gds = devices["xoutp.xmp"].silicon_gds = 2e-6
    vds["xoutp.xmp"] = 0.84
    assert budget.iq_systematic(devices, vds)["model"][1] == pytest.approx(100 * 0.5 * 0.04 * 2e-6 / 200e-6)


def test_iq_figures_known_answer():
    # 180 uA at a ratio of 0.9: the typical reference is 200 uA
    assert budget.iq_figures(IQ_LOG) == pytest.approx((180.0, 200.0))


@pytest.mark.parametrize("old, new, reason", [
    ("iq_ua = 180\n", "", "no iq_ua"),
    ("iq_ratio = 0.9\n", "", "no iq_ratio"),
    ("iq_ua = 180", "iq_ua = nan", "non-finite"),
    ("iq_ratio = 0.9", "iq_ratio = 0.9x", "not a number"),
    ("iq_ratio = 0.9", "iq_ratio = 0", "not positive"),
])
def test_iq_figures_bad_log_fails(tmp_path, old, new, reason):
    log = tmp_path / "command.log"
    log.write_text((IQ_LOG / "command.log").read_text().replace(old, new))
    with pytest.raises((budget.BudgetError, RecordError), match=reason):
        budget.iq_figures(tmp_path)


def test_iq_figures_missing_log_fails(tmp_path):
    with pytest.raises(budget.BudgetError, match="missing file"):
        budget.iq_figures(tmp_path)


@pytest.mark.parametrize("ratios", [
    {"ss_cold_vdd_1.08": 0.853, "tt_vdd_1.08": 0.963, "ff_hot_vdd_1.32": 1.127},
    {"ff_hot_vdd_1.32": 1.127, "tt_vdd_1.08": 0.963, "ss_cold_vdd_1.08": 0.853},
])
def test_spread_in_both_orders(ratios):
    assert budget.spread(ratios) == (("ss_cold_vdd_1.08", 0.853), ("ff_hot_vdd_1.32", 1.127))


def test_spread_of_nothing_fails():
    with pytest.raises(budget.BudgetError, match="no ratio"):
        budget.spread({})


def test_sample_statistics():
    # 190, 200, 210, 220: mean 205, sample sigma 12.91
    mean, sigma, lowest, highest = budget.sample_statistics([200.0, 220.0, 190.0, 210.0])
    assert (mean, lowest, highest) == pytest.approx((205.0, 190.0, 220.0))
    assert sigma == pytest.approx(math.sqrt(500 / 3))
    with pytest.raises(budget.BudgetError, match="at least 2"):
        budget.sample_statistics([200.0])


def test_offset_project_edits_one_gate(tmp_path):
    target = tmp_path / "project"
    budget.offset_project(target, "xcpp", 1.0)
    lines = (target / "cells" / "tia_out.spice").read_text().splitlines()
    assert [line for line in lines if line.startswith("xcpp ")] == [
        "xcpp gp da_offset vdd vdd sg13_lv_pmos w=19.2u l=0.42u ng=6"]
    assert "voffset da_offset da dc 1m" in lines
    # everything else as in the project
    original = (ROOT / "cells" / "tia_out.spice").read_text().splitlines()
    assert [line for line in lines if not line.startswith(("xcpp ", "voffset "))] == [
        line for line in original if not line.startswith("xcpp ")]
    assert (target / "cells" / "tia_bias.spice").read_text() == (ROOT / "cells" / "tia_bias.spice").read_text()
    assert (target / "signoff" / "tia.toml").is_file() and (target / "benches" / "iq.sp").is_file()


def test_offset_project_unknown_copy_fails(tmp_path):
    with pytest.raises(budget.BudgetError, match="0 instances xnone"):
        budget.offset_project(tmp_path / "project", "xnone", 1.0)


@pytest.mark.parametrize("corner, step, config, extra", [
    ("tt", "high", "signoff/tia.toml", []),
    ("ss_hot", "low", "signoff/tia.toml", ["--at", "lo=1"]),
    ("x_ff_hot_low", "low", "benches/crossings.toml", ["--at", "lo=1"]),
])
def test_bench_job_command(corner, step, config, extra):
    job = budget.bench_job("noisesplit", corner, step)
    command = job.command()
    assert command[:5] == ["signoff", "sim", config, "noisesplit", "--corner"]
    assert command[5] == corner and "--schematic" in command
    assert command[-len(extra):] == extra if extra else "--at" not in command
    assert job.points == [corner + ("_lo_1.0" if step == "low" else "")]


def test_iq_jobs():
    spread_jobs, sample_jobs, offset_jobs = budget.iq_jobs()
    # every corner at both supplies, and the lowest crossing at its own
    points = [point for job in spread_jobs for point in job.points]
    assert "tt_vdd_1.08" in points and "ff_hot_vdd_1.32" in points and "x_ss_cold_bcs_vdd_1.08" in points
    assert len(points) == 2 * len(budget.signoff_corners()) + 1
    # 30 samples at tt, ss_cold 1.08 V and ff_hot 1.32 V, two cores each
    assert [(job.points[0], job.samples, job.jobs) for job in sample_jobs] == [
        ("tt_vdd_1.2", 30, 2), ("ss_cold_vdd_1.08", 30, 2), ("ff_hot_vdd_1.32", 30, 2)]
    assert "--at" in sample_jobs[1].command() and "vdd=1.08" in sample_jobs[1].command()
    assert [job.out.parent.name for job in offset_jobs] == ["none", "xcpp", "xcnn"]
