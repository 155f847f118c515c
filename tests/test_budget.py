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
