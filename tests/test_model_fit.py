"""Fit of the model's parameters: responses with known poles and gains come back."""

import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from model_fit import (FitError, clip_shape, error_db, fit_clip, fit_feedback,  # noqa: E402
                       fit_input_network, fit_output, fit_stage1, model_card,
                       stage1_input_admittance, zt_magnitude)
from records import RecordError, complex_columns  # noqa: E402

FREQUENCY = numpy.logspace(4, 9, 101)
S = 2j * numpy.pi * FREQUENCY


def close(found, expected, tolerance=0.01):
    return abs(found / expected - 1) < tolerance


def feedback_records(rf, cf, c_in, c_out):
    series = 1 / rf + S * cf
    return FREQUENCY, series + S * c_in, series, -series, -(series + S * c_out)


@pytest.mark.parametrize("c_in, c_out", [(2e-15, 9e-15), (9e-15, 2e-15)])
def test_feedback_network_comes_back(c_in, c_out):
    print(f"fitting Rf 2 kohm, Cf 3 pF, shunts {c_in:g} and {c_out:g} F")
    found = fit_feedback(*feedback_records(2000.0, 3e-12, c_in, c_out))
    assert close(found["rf"], 2000.0) and close(found["cf"], 3e-12)
    assert close(found["cf_in"], c_in) and close(found["cf_out"], c_out)


STAGE1 = {"gm1": 12e-3, "f2": 190e6, "r1": 67e3, "c1": 0.5e-12, "cc": 28e-12, "rz": 61.0, "cin": 5.7e-12}


def stage1_records(p):
    impedance = 1 / (1 / p["r1"] + S * p["c1"] + 1 / (p["rz"] + 1 / (S * p["cc"])))
    gain = -p["gm1"] / (1 + S / (2 * numpy.pi * p["f2"])) * impedance
    # the closed loop leaves a small input that falls with frequency
    vid = 1e-3 / (1 + 1j * FREQUENCY / 1e5)
    vid_b = 2e-4 * (1 + 1j * FREQUENCY / 3e6)
    return FREQUENCY, vid, gain * vid, S * p["cin"] * vid, vid_b, impedance + gain * vid_b


def test_stage1_comes_back():
    print("fitting stage 1:", STAGE1)
    found = fit_stage1(*stage1_records(STAGE1))
    for name, value in STAGE1.items():
        assert close(found[name], value), f"{name}: {found[name]:g} against {value:g}"


def test_stage1_of_the_wrong_sign_fails():
    print("a stage-1 response of the wrong sign")
    frequency, vid, vo1, iin, vid_b, vo1_b = stage1_records(STAGE1)
    impedance = vo1_b - (vo1 / vid) * vid_b
    with pytest.raises(FitError, match="not positive"):
        fit_stage1(frequency, vid, -vo1, iin, vid_b, impedance - (vo1 / vid) * vid_b)


def input_records(cn_lo, rn_lo):
    """Each step's drive at the stage-1 inputs: the pair's capacitance and a leak at both,
    the series RC across the inputs added at the low step, each step's own input level."""
    high = 2e-6 + S * STAGE1["cin"]
    low = high + 1 / (rn_lo + 1 / (S * cn_lo))
    vid = 1e-3 / (1 + 1j * FREQUENCY / 1e5)
    vid_lo = 0.6e-3 / (1 + 1j * FREQUENCY / 2e5)
    return vid, high * vid, vid_lo, low * vid_lo


def test_input_admittance_is_current_over_voltage():
    print("2 mA into the inputs at 1 V across them reads 2 mS at every frequency")
    found = stage1_input_admittance(FREQUENCY, numpy.full(FREQUENCY.shape, 1.0 + 0j),
                                    numpy.full(FREQUENCY.shape, 2e-3 + 0j))
    assert numpy.allclose(found, 2e-3)


@pytest.mark.parametrize("cn_lo, rn_lo", [(26e-12, 417.0), (13e-12, 834.0), (52e-12, 208.0)])
def test_input_network_comes_back(cn_lo, rn_lo):
    # one zero (15 MHz) three ways: the fit must split it into its capacitor and resistor
    print(f"fitting the input network: {cn_lo:g} F and {rn_lo:g} ohm across the pair's inputs")
    vid, iin, vid_lo, iin_lo = input_records(cn_lo, rn_lo)
    found = fit_input_network(FREQUENCY, stage1_input_admittance(FREQUENCY, vid, iin),
                              stage1_input_admittance(FREQUENCY, vid_lo, iin_lo))
    assert close(found["cn_lo"], cn_lo) and close(found["rn_lo"], rn_lo)


def test_input_network_in_the_wrong_order_fails():
    print("the two steps' admittances exchanged: the network would be a negative capacitor")
    vid, iin, vid_lo, iin_lo = input_records(26e-12, 417.0)
    with pytest.raises(FitError, match="not a capacitor"):
        fit_input_network(FREQUENCY, stage1_input_admittance(FREQUENCY, vid_lo, iin_lo),
                          stage1_input_admittance(FREQUENCY, vid, iin))


def test_input_network_of_a_garbled_record_fails():
    print("a non-finite value in the low step's record, then a record cut short")
    vid, iin, vid_lo, iin_lo = input_records(26e-12, 417.0)
    iin_lo = iin_lo.copy()
    iin_lo[40] = numpy.nan
    with pytest.raises(FitError, match="non-finite"):
        stage1_input_admittance(FREQUENCY, vid_lo, iin_lo)
    high = stage1_input_admittance(FREQUENCY, vid, iin)
    with pytest.raises(FitError, match="against"):
        fit_input_network(FREQUENCY, high, high[:-1])


def test_low_step_branch_of_the_network_comes_back():
    # the model bench fits the low step's branch from the difference of the two steps' records
    print("fitting the switched branch of the feedback network: 2.01 kohm, 2.98 pF, shunt 0.3 pF at a")
    high = feedback_records(2000.0, 3e-12, 0.14e-12, 0.14e-12)
    low = feedback_records(1 / (1 / 2000.0 + 1 / 2010.0), 3e-12 + 2.98e-12, 0.44e-12, 0.14e-12)
    found = fit_feedback(FREQUENCY, *[b - a for a, b in zip(high[1:], low[1:])])
    assert close(found["rf"], 2010.0) and close(found["cf"], 2.98e-12)
    assert close(found["cf_in"], 0.3e-12) and found["cf_out"] < 1e-16


def output_records(gain, pole, rout, lout, load=1e3):
    source = gain / (1 + 1j * FREQUENCY / pole)
    impedance = rout + S * lout
    iout_a = source / (impedance + load)
    iout_b = -load / (impedance + load)
    return FREQUENCY, source - impedance * iout_a, iout_a, -impedance * iout_b, iout_b


def test_output_stage_comes_back():
    print("fitting the output stage: gain 4.8, pole 66 MHz, 141 ohm, 0.29 uH")
    found = fit_output(*output_records(4.8, 66e6, 141.0, 0.29e-6))
    assert close(found["gain_out"], 4.8) and close(found["f_out"], 66e6)
    assert close(found["rout"], 141.0) and close(found["lout"], 0.29e-6)


def clip_records(gain, rout, up, order_up, down, order_down, load=1e3, vcm=0.4):
    sweep = numpy.linspace(-0.2, 0.2, 401)
    pins, currents = [], []
    for sign in (1, -1):
        u = sign * gain * sweep
        swing = numpy.where(u >= 0, clip_shape(u, up, order_up), -clip_shape(-u, down, order_down))
        pin = (vcm + swing + rout * vcm / load) / (1 + rout / load)
        pins.append(pin)
        currents.append((pin - vcm) / load)
    return sweep, pins[0], pins[1], currents[0], currents[1]


@pytest.mark.parametrize("up, order_up, down, order_down", [(0.82, 2.8, 0.48, 6.4), (0.48, 6.4, 0.82, 2.8)])
def test_clip_comes_back_on_each_side(up, order_up, down, order_down):
    print(f"fitting the clip: up {up} (order {order_up}), down {down} (order {order_down})")
    found = fit_clip(*clip_records(4.8, 141.0, up, order_up, down, order_down), 4.8, 141.0)
    assert close(found["swing_up"], up) and close(found["order_up"], order_up)
    assert close(found["swing_down"], down) and close(found["order_down"], order_down)


def test_clip_sweep_not_through_zero_fails():
    print("a clip sweep on one side of zero")
    sweep, pinp, pinn, ioutp, ioutn = clip_records(4.8, 141.0, 0.82, 2.8, 0.48, 6.4)
    with pytest.raises(FitError, match="through zero"):
        fit_clip(sweep + 0.3, pinp, pinn, ioutp, ioutn, 4.8, 141.0)


def test_clip_of_an_inverting_stage_fails():
    print("a clip sweep whose output falls as its input rises")
    sweep, pinp, pinn, ioutp, ioutn = clip_records(4.8, 141.0, 0.82, 2.8, 0.48, 6.4)
    with pytest.raises(FitError, match="does not follow"):
        fit_clip(sweep, pinn, pinp, ioutn, ioutp, 4.8, 141.0)


def test_magnitude_between_points():
    print("|Zt| of a 2 kohm, 20 MHz single pole at 10 MHz, between grid points")
    frequency = numpy.logspace(4, 9, 41)
    zt = 2000 / (1 + 1j * frequency / 20e6)
    assert close(zt_magnitude(frequency, zt, 10e6), 2000 / numpy.sqrt(1.25), 1e-3)
    with pytest.raises(FitError, match="outside"):
        zt_magnitude(frequency, zt, 2e9)


def test_error_sign():
    print("the model 10 % above the transistors reads +0.83 dB, below reads -0.92 dB")
    assert error_db(1100.0, 1000.0) == pytest.approx(0.828, abs=1e-3)
    assert error_db(900.0, 1000.0) == pytest.approx(-0.915, abs=1e-3)
    with pytest.raises(FitError):
        error_db(0.0, 1000.0)


@pytest.mark.parametrize("damage", ["frequencies fall", "a nan", "too short", "band not covered"])
def test_garbled_responses_fail(damage):
    print(f"a feedback response with {damage}")
    frequency, *columns = feedback_records(2000.0, 3e-12, 2e-15, 9e-15)
    if damage == "frequencies fall":
        frequency = frequency[::-1]
    elif damage == "a nan":
        columns[1] = columns[1].copy()
        columns[1][50] = numpy.nan
    elif damage == "too short":
        frequency, columns = frequency[:5], [column[:5] for column in columns]
    else:
        keep = frequency < 30e6
        frequency, columns = frequency[keep], [column[keep] for column in columns]
    with pytest.raises(FitError):
        fit_feedback(frequency, *columns)


def test_record_columns(tmp_path):
    print("an ac record with two complex vectors, then the same garbled")
    record = tmp_path / "drive.dat"
    record.write_text(" frequency vpin vpin iout iout\n 1e4 1.0 2.0 3.0 4.0\n 2e4 5.0 6.0 7.0 8.0\n")
    frequency, (vpin, iout) = complex_columns(record, ["vpin", "iout"])
    assert list(frequency) == [1e4, 2e4]
    assert list(vpin) == [1 + 2j, 5 + 6j] and list(iout) == [3 + 4j, 7 + 8j]
    record.write_text(" frequency vpin vpin iout iout\n 1e4 1.0 2.0 3.0\n")
    with pytest.raises(RecordError):
        complex_columns(record, ["vpin", "iout"])
    record.write_text(" frequency iout iout vpin vpin\n 1e4 1.0 2.0 3.0 4.0\n")
    with pytest.raises(RecordError):
        complex_columns(record, ["vpin", "iout"])
    with pytest.raises(RecordError):
        complex_columns(tmp_path / "none.dat", ["vpin"])


def test_card_lists_every_parameter():
    print("the model card")
    card = model_card("tia_fit", {"rf": 2000.5, "gm1": 0.0123})
    assert ".model tia_fit tia_model" in card
    assert "+ rf=2000.5" in card and "+ gm1=0.0123" in card


def test_clip_sweep_short_of_the_knee_fails():
    print("a clip sweep that stays linear")
    sweep, pinp, pinn, ioutp, ioutn = clip_records(4.8, 141.0, 5.0, 8.0, 5.0, 8.0)
    with pytest.raises(FitError, match="does not reach the clip"):
        fit_clip(sweep, pinp, pinn, ioutp, ioutn, 4.8, 141.0)
