# Tests of the error budget's noise arithmetic at both gain steps
import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import budget  # noqa: E402


def test_input_network_admittance():
    # 51.9 pF (186 um square at 1.5 fF/um2) and 200 ohm a side: 21 uS + j 325 uS at 1 MHz;
    # nothing at the high step, where the switch is open
    found = budget.input_network("low")
    print(f"input network at 1 MHz: {1e6 * found.real:.1f} + j {1e6 * found.imag:.1f} uS")
    expected = 1 / (200.0 + 1 / (2j * math.pi * 1e6 * 51.89e-12))
    assert found.real == pytest.approx(expected.real, rel=0.02)
    assert found.imag == pytest.approx(expected.imag, rel=0.02)
    assert budget.input_network("high") == 0


def test_noise_transconductance():
    # the switched Rf2 of 2 kohm adds 0.5 mS, the input network 0.02 + j 0.33 mS: 5.98 mS
    assert budget.noise_transconductance("high") == pytest.approx(5.45e-3)
    assert budget.noise_transconductance("low") == pytest.approx(5.980e-3, rel=1e-3)


def test_feedback_noise():
    # 2 kohm a side at 300 K: 4.07 pA/rtHz referred to Id; the low step halves the resistance
    high = budget.feedback_noise(300.0, "high")
    assert high == pytest.approx(4.070e-12, rel=1e-3)
    assert budget.feedback_noise(300.0, "low") == pytest.approx(math.sqrt(2) * high)


def test_input_network_noise():
    # 21.2 uS of the network's conductance on both sides at 300 K: 0.84 pA/rtHz; none at the high step
    low = budget.input_network_noise(300.0, "low")
    print(f"input network at 300 K: {1e12 * low:.3f} pA/rtHz")
    assert low == pytest.approx(math.sqrt(2 * 4 * 1.380649e-23 * 300.0 * 21.18e-6), rel=0.02)
    assert 0.8e-12 < low < 0.9e-12
    assert budget.input_network_noise(300.0, "high") == 0


def test_compensation_is_cc_at_both_steps():
    # the low step's compensation sits at the inputs: o1 carries Cc alone, 27.9 pF at 1.5 fF/um2
    found = budget.compensation()
    print(f"Cc {1e12 * found:.2f} pF")
    assert found == pytest.approx(budget.CMIM_AREA * math.prod(budget.sizes()["xinp.xcc1"][1:]))
    assert found == pytest.approx(27.87e-12, rel=1e-3)
    assert "xinp.xcs1" not in budget.sizes()


@pytest.mark.parametrize("step", ["high", "low"])
def test_budget_rows_fit_their_total(step):
    rows = {row: value for row, value in budget.NOISE_BUDGET[step].items() if row != "total"}
    added = math.sqrt(sum(value ** 2 for value in rows.values()))
    print(f"{step} step: rows add to {added:.3f} against {budget.NOISE_BUDGET[step]['total']}")
    assert set(rows) <= set(budget.NOISE_ROWS)
    assert added <= budget.NOISE_BUDGET[step]["total"]


def test_budget_totals():
    # the ss_hot budget of both steps, the input network inside the low one
    assert budget.NOISE_BUDGET["high"]["total"] <= 17.4
    assert budget.NOISE_BUDGET["low"]["total"] <= 19.5
