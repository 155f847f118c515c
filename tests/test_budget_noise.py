# Tests of the error budget's noise arithmetic at both gain steps
import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import budget  # noqa: E402


def test_input_network_admittance():
    # 51.9 pF (nine 62 um squares at 1.5 fF/um2) and 200 ohm a side: 21 uS + j 325 uS at 1 MHz;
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
    assert found == pytest.approx(budget.CMIM_AREA * 4 * math.prod(budget.sizes()["xinp.xcc1a"][1:]))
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
    # the high step's budget at ss_hot, the low step's at ss_hot and at the crossing
    # x_ff_hot_low, the input network inside the low one
    assert budget.NOISE_BUDGET["high"]["total"] <= 17.4
    assert budget.NOISE_BUDGET["low"]["total"] <= 19.6
    assert budget.NOISE_BUDGET_CORNERS == {"high": ("ss_hot",), "low": ("ss_hot", "x_ff_hot_low")}
    assert set(budget.NOISE_BUDGET_CORNERS["low"]) <= set(budget.corners())


def test_noise_points_at_both_corners_and_steps():
    points = set(budget.NOISE_POINTS)
    assert {(corner, step) for corner in ("ss_hot", "x_ff_hot_low") for step in ("high", "low")} <= points
    # the crossing's corner comes from the crossings' configuration, with its own passives
    assert budget.corners()["x_ff_hot_low"]["config"] == budget.CROSSINGS
    assert budget.corners()["ss_hot"]["config"] == budget.CONFIG


def test_compensation_at_the_corners_passives():
    # cap_cmim at wcs (ss_hot) is 1.1 times typical, at bcs (x_ff_hot_low) 0.9 times
    assert budget.compensation("tt") == pytest.approx(budget.compensation())
    assert budget.compensation("ss_hot") == pytest.approx(1.1 * budget.compensation())
    assert budget.compensation("x_ff_hot_low") == pytest.approx(0.9 * budget.compensation())


class Part:
    """A device as the noise and gain arithmetic reads it."""

    def __init__(self, gm=1e-3, gds=1e-12, spectrum=0.0, kind="nmos", current=35e-6, temp=27.0):
        self.gm, self.gds, self.spectrum, self.kind = gm, gds, spectrum, kind
        self.current, self.gm_id, self.temp = current, gm / current, temp

    def noise(self, frequency=1e6):
        return self.spectrum


def output_stage(gmp, gmn):
    """An output stage whose pair carries 1, its four loads 2 and its four copies 3 (1e-24 A^2/Hz)."""
    devices = {"xoutp.xea": Part(gm=1e-3, spectrum=1e-24),
               "xoutp.xmp": Part(gm=gmp, kind="pmos"), "xoutp.xmn": Part(gm=gmn),
               "xoutp.xmpr": Part(gm=1e-3, kind="pmos"), "xoutp.xmnr": Part(gm=1e-3)}
    for instance in ("xla", "xlb", "xcpm", "xdnm"):
        devices[f"xoutp.{instance}"] = Part(spectrum=2e-24)
    for instance in ("xcpp", "xcpn", "xcnn", "xcnp"):
        devices[f"xoutp.{instance}"] = Part(spectrum=3e-24)
    return devices


@pytest.mark.parametrize("gmp, gmn", [(3e-3, 1e-3), (1e-3, 3e-3)])
def test_output_stage_noise_known_answer(gmp, gmn):
    # both gates: the pair's two halves and the four loads, 2 + 8 = 10; one gate: each copy
    # weighted by its gate's share of the output current, 0.75 and 0.25 in either order:
    # 2 x 3 x (0.5625 + 0.0625) = 3.75; then each Rmu through its gate's resistance and the
    # divider at the pair's other input, over the pair's gm of 1 mS
    devices = output_stage(gmp, gmn)
    kelvin = 300.15
    rmu = budget.rppd(*budget.sizes()["xoutp.xrmp"][1:])
    gate = rmu + 1000.0
    weight = gmp / (gmp + gmn)
    resistors = 4 * budget.BOLTZMANN * kelvin / rmu * (rmu / gate) ** 2 * (weight ** 2 + (1 - weight) ** 2)
    divider = 4 * budget.BOLTZMANN * kelvin * budget.parallel(*budget.divider())
    found = budget.output_stage_noise(devices)
    print(f"output stage {found:.4g} V^2/Hz: devices {found - resistors / 1e-6 - divider:.4g}, "
          f"Rmu {resistors / 1e-6:.4g}, divider {divider:.4g}")
    assert found - resistors / 1e-6 - divider == pytest.approx(13.75e-18, rel=1e-6)
    # the divider's 3.2 kohm at the pair's input: 7.3 nV/rtHz at 300 K
    assert math.sqrt(divider) == pytest.approx(7.28e-9, rel=0.02)


def test_divider_is_four_to_one():
    # R1 four equal segments, R2 one: G = 5, about 20 kohm in all
    r1, r2 = budget.divider()
    assert r1 / r2 == pytest.approx(4.0)
    assert r1 + r2 == pytest.approx(20e3, rel=0.05)


def test_stage_one_gain_known_answer():
    # cascode without output conductance: 1 mS into the cascode against 0.25 mS of the node,
    # so 0.8 of the pair's 10 mS reaches Cc at 1 MHz
    devices = {"xinp.xm1": Part(gm=10e-3, gds=0.1e-3), "xinp.xms1": Part(gds=0.1e-3),
               "xinp.xmk1": Part(gds=0.05e-3), "xinp.xmc1": Part(gm=1e-3, gds=0.0)}
    load = 1 / (2 * math.pi * 1e6 * budget.compensation())
    assert budget.stage_one_gain(devices, "tt") == pytest.approx(0.8 * 10e-3 * load)
    # at ss_hot Cc is 10 % larger, the gain 10 % smaller
    assert budget.stage_one_gain(devices, "ss_hot") == pytest.approx(0.8 * 10e-3 * load / 1.1)


def test_worst_in_both_orders():
    assert budget.worst({"a": 19.3, "b": 19.5}) == ("b", 19.5)
    assert budget.worst({"b": 19.5, "a": 19.3}) == ("b", 19.5)
    assert budget.worst({"a": 19.5, "b": 19.3}) == ("a", 19.5)
    assert budget.worst({"a": None, "b": 19.3}) == ("b", 19.3)
    assert budget.worst({"a": None}) == (None, None)
