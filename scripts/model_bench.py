"""Model bench: block simulations at the corner, the model fitted to them, and the model
against the transistors in the ac bench's source and load, at both gain steps.

    model_bench.py

Runs in $SIGNOFF_DIR with $SIGNOFF_HEADER and $SIGNOFF_NETLIST; writes tia_fit.spice (the
model card) there and prints the fitted parameters, the model's and the transistors' |Zt| at
10 MHz, and err_db (the high step) and err_lo_db (the low step).
"""

import os
import sys
from pathlib import Path

import numpy

from model_fit import (FitError, error_db, fit_clip, fit_feedback, fit_input_network, fit_output,
                       fit_stage1, model_card, stage1_input_admittance, zt_magnitude)
from records import RecordError, complex_columns, read_prints, read_table
from spice_run import ROOT, DeckError, deck_body, replace_once, simulate

FREQUENCY = 10e6

# the model in place of the transistor amplifier, loaded from the card that the fit writes
MODEL_INSTANCE = "ndut inp inn outp outn vcm ibias glo vdd 0 tia_fit"
TRANSISTOR_INSTANCE = "xdut inp inn outp outn vcm ibias glo vdd 0 tia"
AC_FIGURES = ["rf_ohm", "zt_db", "zt_err_pct", "bw_mhz", "zin_ohm"]

# every bench selects its gain step by this parameter: 0 the high step, 1 the low step
HIGH_STEP = ".param lo=0"
LOW_STEP = ".param lo=1"
STEPS = (("", HIGH_STEP), ("_lo", LOW_STEP))


def model_deck(bench, osdi):
    """A bench deck's body with the model in place of the transistor amplifier."""
    body = replace_once(deck_body(bench), TRANSISTOR_INSTANCE, MODEL_INSTANCE, bench.name)
    return replace_once(body, ".control", f".control\npre_osdi {osdi}", bench.name)


def at_step(body, step, records, what):
    """A deck body at a gain step, its records renamed with the step's suffix."""
    suffix, line = step
    body = replace_once(body, HIGH_STEP, line, what)
    for record in records:
        body = replace_once(body, record, record.replace(".", f"{suffix}.", 1), what)
    return body


def printed_to(body, record, what):
    """The ac deck's body with its figures printed into a record."""
    figures = " ".join(AC_FIGURES)
    return replace_once(body, f"print {figures}", f"print {figures} > {record}", what)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    leaves = [os.environ["SIGNOFF_NETLIST"]]
    top = leaves + [str(ROOT / "cells/tia.spice")]
    osdi = ROOT / "build/model/tia.osdi"
    if not osdi.is_file():
        sys.exit(f"model_bench: {osdi} is missing (make model)")

    try:
        # simulate the blocks; stage 1 and the feedback network at both steps
        stage1 = ["stage1_drive.dat", "stage1_inject.dat"]
        network = ["fb_from_a.dat", "fb_from_b.dat"]
        for step in STEPS:
            simulate(folder, "stage1" + step[0], header, leaves,
                     at_step(deck_body(ROOT / "benches/model_stage1.sp"), step, stage1 + ["stage1_op.txt"], "model_stage1"),
                     [name.replace(".", step[0] + ".", 1) for name in stage1])
            simulate(folder, "fb" + step[0], header, leaves,
                     at_step(deck_body(ROOT / "benches/model_fb.sp"), step, network, "model_fb"),
                     [name.replace(".", step[0] + ".", 1) for name in network])
        level = deck_body(ROOT / "benches/iq.sp").replace(
            "wrdata iq.dat i_vddo", "wrdata iq.dat i_vddo\nlet viq = v(vi)[length(v(vi)) - 1]\nprint viq > out_level.txt")
        simulate(folder, "level", header, leaves, level, ["iq.dat", "out_level.txt"])
        viq = read_prints(folder / "out_level.txt", ["viq"])["viq"]
        simulate(folder, "out", f"{header}\n.param viq={viq:.9g}", leaves, deck_body(ROOT / "benches/model_out.sp"),
                 ["out_drive.dat", "out_inject.dat", "out_sweep.dat"])

        # fit each block
        frequency, (vid, vo1, iin) = complex_columns(folder / "stage1_drive.dat", ["vid", "vo1", "iin_stage"])
        _, (vid_b, vo1_b) = complex_columns(folder / "stage1_inject.dat", ["vid", "vo1"])
        stage1 = fit_stage1(frequency, vid, vo1, iin, vid_b, vo1_b)
        frequency_lo, (vid_lo, _, iin_lo) = complex_columns(folder / "stage1_drive_lo.dat", ["vid", "vo1", "iin_stage"])
        if not numpy.array_equal(frequency, frequency_lo):
            raise FitError("the two steps' stage-1 records have other frequencies")
        # the low step's input network: what the stage-1 inputs gain when glo switches it in
        network = fit_input_network(frequency, stage1_input_admittance(frequency, vid, iin),
                                    stage1_input_admittance(frequency, vid_lo, iin_lo))
        frequency, (vpin_a, iout_a) = complex_columns(folder / "out_drive.dat", ["vpin", "iout"])
        _, (vpin_b, iout_b) = complex_columns(folder / "out_inject.dat", ["vpin", "iout"])
        output = fit_output(frequency, vpin_a, iout_a, vpin_b, iout_b)
        sweep, vpinp, vpinn, ioutp, ioutn = read_table(folder / "out_sweep.dat",
                                                       ["v-sweep", "vpinp", "vpinn", "ioutp", "ioutn"])
        clip = fit_clip(sweep, vpinp, vpinn, ioutp, ioutn, output["gain_out"], output["rout"])
        frequency, (ia_a, ib_a) = complex_columns(folder / "fb_from_a.dat", ["ia", "ib"])
        _, (ia_b, ib_b) = complex_columns(folder / "fb_from_b.dat", ["ia", "ib"])
        feedback = fit_feedback(frequency, ia_a, ib_a, ia_b, ib_b)
        frequency_lo, (ia_a_lo, ib_a_lo) = complex_columns(folder / "fb_from_a_lo.dat", ["ia", "ib"])
        _, (ia_b_lo, ib_b_lo) = complex_columns(folder / "fb_from_b_lo.dat", ["ia", "ib"])
        if not numpy.array_equal(frequency, frequency_lo):
            raise FitError("the two steps' feedback records have other frequencies")
        # the low step's branch: what the network gains when glo switches it in
        branch = fit_feedback(frequency, ia_a_lo - ia_a, ib_a_lo - ib_a, ia_b_lo - ia_b, ib_b_lo - ib_b)
        feedback.update({f"{name}_lo": value for name, value in branch.items()})
        levels = read_prints(folder / "stage1_op.txt", ["idd", "ibias_v", "input_v", "output_v", "r_ibias"])
    except (RecordError, FitError, DeckError) as error:
        sys.exit(f"model_bench: {error}")

    # write the model card
    parameters = {**feedback, **stage1, **network, **output, **clip, "idd": levels["idd"],
                  "r_ibias": levels["r_ibias"]}
    (folder / "tia_fit.spice").write_text(model_card("tia_fit", parameters))
    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
    for name in ("ibias_v", "input_v", "output_v"):
        print(f"{name} = {levels[name]:.6g}")

    # the model and the transistors in the ac bench, at both steps
    bench = ROOT / "benches/ac.sp"
    for suffix, line in STEPS:
        try:
            body = replace_once(deck_body(bench), HIGH_STEP, line, bench.name)
            model_ac_deck = replace_once(printed_to(model_deck(bench, osdi), f"model_ac{suffix}.txt", bench.name),
                                         "wrdata ac_zt.dat", f"wrdata model_zt{suffix}.dat", bench.name)
            model_ac_deck = replace_once(model_ac_deck, HIGH_STEP, line, bench.name)
            transistor_deck = replace_once(body, "wrdata ac_zt.dat", f"wrdata ac_zt{suffix}.dat", bench.name)
        except DeckError as error:
            sys.exit(f"model_bench: {error}")
        simulate(folder, f"ac_model{suffix}", header, leaves + [str(folder / "tia_fit.spice")], model_ac_deck,
                 [f"model_zt{suffix}.dat", f"model_ac{suffix}.txt"])
        simulate(folder, f"ac_transistors{suffix}", header, top, transistor_deck, f"ac_zt{suffix}.dat")

        # compare at 10 MHz
        try:
            frequency, (zt_model,) = complex_columns(folder / f"model_zt{suffix}.dat", ["zt"])
            model_ohm = zt_magnitude(frequency, zt_model, FREQUENCY)
            model_ac = read_prints(folder / f"model_ac{suffix}.txt", AC_FIGURES)
            frequency, (zt_transistors,) = complex_columns(folder / f"ac_zt{suffix}.dat", ["zt"])
            transistor_ohm = zt_magnitude(frequency, zt_transistors, FREQUENCY)
        except (RecordError, FitError) as error:
            sys.exit(f"model_bench: {error}")
        for name, figure in (("zt_db", "zt_model_db"), ("zt_err_pct", "zt_err_model_pct"),
                             ("bw_mhz", "bw_model_mhz"), ("zin_ohm", "zin_model_ohm")):
            print(f"{figure.replace('_model', suffix + '_model')} = {model_ac[name]:.6g}")
        print(f"zt10m{suffix}_model_ohm = {model_ohm:.6g}")
        print(f"zt10m{suffix}_transistors_ohm = {transistor_ohm:.6g}")
        print(f"err{suffix}_db = {error_db(model_ohm, transistor_ohm):.6g}")


if __name__ == "__main__":
    main()
