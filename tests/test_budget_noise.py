# Tests of the error budget's noise arithmetic at both gain steps
import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import budget  # noqa: E402


def test_noise_transconductance():
    # the switched Rf2 of 2 kohm adds 0.5 mS
    assert budget.noise_transconductance("high") == pytest.approx(5.45e-3)
    assert budget.noise_transconductance("low") == pytest.approx(5.95e-3)


def test_feedback_noise():
    # 2 kohm a side at 300 K: 4.07 pA/rtHz referred to Id; the low step halves the resistance
    high = budget.feedback_noise(300.0, "high")
    assert high == pytest.approx(4.070e-12, rel=1e-3)
    assert budget.feedback_noise(300.0, "low") == pytest.approx(math.sqrt(2) * high)


def test_low_step_compensation_holds_the_switched_cc():
    # the switched capacitor of each side adds its area at 1.5 fF/um2 to Cc at the low step
    high, low = budget.compensation("high"), budget.compensation("low")
    added = budget.CMIM_AREA * math.prod(budget.sizes()["xinp.xcs1"][1:])
    print(f"Cc {1e12 * high:.2f} pF, low step {1e12 * low:.2f} pF")
    assert high == pytest.approx(budget.CMIM_AREA * math.prod(budget.sizes()["xinp.xcc1"][1:]))
    assert low - high == pytest.approx(added)
    assert added > 0


@pytest.mark.parametrize("step", ["high", "low"])
def test_budget_rows_fit_their_total(step):
    rows = {row: value for row, value in budget.NOISE_BUDGET[step].items() if row != "total"}
    added = math.sqrt(sum(value ** 2 for value in rows.values()))
    print(f"{step} step: rows add to {added:.3f} against {budget.NOISE_BUDGET[step]['total']}")
    assert set(rows) <= set(budget.NOISE_ROWS)
    assert added <= budget.NOISE_BUDGET[step]["total"]


def test_budget_totals():
    # the ss_hot budget of both steps, the switched Cc inside the low one
    assert budget.NOISE_BUDGET["high"]["total"] <= 17.4
    assert budget.NOISE_BUDGET["low"]["total"] <= 19.5
