"""Model bench: block simulations at the corner, the model fitted to them, and the model
against the transistors in the ac bench's source and load.

    model_bench.py

Runs in $SIGNOFF_DIR with $SIGNOFF_HEADER and $SIGNOFF_NETLIST; writes tia_fit.spice (the
model card) there and prints the fitted parameters, the model's and the transistors' |Zt| at
10 MHz and err_db.
"""

import os
import sys
from pathlib import Path

from model_fit import (FitError, error_db, fit_clip, fit_feedback, fit_output, fit_stage1,
                       model_card, zt_magnitude)
from records import RecordError, complex_columns, read_prints, read_table
from spice_run import ROOT, DeckError, deck_body, replace_once, simulate

FREQUENCY = 10e6

# the model in place of the transistor amplifier, loaded from the card that the fit writes
MODEL_INSTANCE = "ndut inp inn outp outn vcm ibias vdd 0 tia_fit"
TRANSISTOR_INSTANCE = "xdut inp inn outp outn vcm ibias glo vdd 0 tia"
AC_FIGURES = ["rf_ohm", "zt_db", "zt_err_pct", "bw_mhz", "zin_ohm"]


def model_deck(bench, osdi):
    """A bench deck's body with the model in place of the transistor amplifier."""
    body = replace_once(deck_body(bench), TRANSISTOR_INSTANCE, MODEL_INSTANCE, bench.name)
    return replace_once(body, ".control", f".control\npre_osdi {osdi}", bench.name)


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
        # simulate the blocks
        simulate(folder, "stage1", header, leaves, deck_body(ROOT / "benches/model_stage1.sp"),
                 ["stage1_drive.dat", "stage1_inject.dat"])
        level = deck_body(ROOT / "benches/iq.sp").replace(
            "wrdata iq.dat i_vddo", "wrdata iq.dat i_vddo\nlet viq = v(vi)[length(v(vi)) - 1]\nprint viq > out_level.txt")
        simulate(folder, "level", header, leaves, level, ["iq.dat", "out_level.txt"])
        viq = read_prints(folder / "out_level.txt", ["viq"])["viq"]
        simulate(folder, "out", f"{header}\n.param viq={viq:.9g}", leaves, deck_body(ROOT / "benches/model_out.sp"),
                 ["out_drive.dat", "out_inject.dat", "out_sweep.dat"])
        simulate(folder, "fb", header, leaves, deck_body(ROOT / "benches/model_fb.sp"),
                 ["fb_from_a.dat", "fb_from_b.dat"])

        # fit each block
        frequency, (vid, vo1, iin) = complex_columns(folder / "stage1_drive.dat", ["vid", "vo1", "iin_stage"])
        _, (vid_b, vo1_b) = complex_columns(folder / "stage1_inject.dat", ["vid", "vo1"])
        stage1 = fit_stage1(frequency, vid, vo1, iin, vid_b, vo1_b)
        frequency, (vpin_a, iout_a) = complex_columns(folder / "out_drive.dat", ["vpin", "iout"])
        _, (vpin_b, iout_b) = complex_columns(folder / "out_inject.dat", ["vpin", "iout"])
        output = fit_output(frequency, vpin_a, iout_a, vpin_b, iout_b)
        sweep, vpinp, vpinn, ioutp, ioutn = read_table(folder / "out_sweep.dat",
                                                       ["v-sweep", "vpinp", "vpinn", "ioutp", "ioutn"])
        clip = fit_clip(sweep, vpinp, vpinn, ioutp, ioutn, output["gain_out"], output["rout"])
        frequency, (ia_a, ib_a) = complex_columns(folder / "fb_from_a.dat", ["ia", "ib"])
        _, (ia_b, ib_b) = complex_columns(folder / "fb_from_b.dat", ["ia", "ib"])
        feedback = fit_feedback(frequency, ia_a, ib_a, ia_b, ib_b)
        levels = read_prints(folder / "stage1_op.txt", ["idd", "ibias_v", "input_v", "output_v", "r_ibias"])
    except (RecordError, FitError) as error:
        sys.exit(f"model_bench: {error}")

    # write the model card
    parameters = {**feedback, **stage1, **output, **clip, "idd": levels["idd"], "r_ibias": levels["r_ibias"]}
    (folder / "tia_fit.spice").write_text(model_card("tia_fit", parameters))
    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
    for name in ("ibias_v", "input_v", "output_v"):
        print(f"{name} = {levels[name]:.6g}")

    # the model and the transistors in the ac bench
    bench = ROOT / "benches/ac.sp"
    try:
        model_ac_deck = replace_once(printed_to(model_deck(bench, osdi), "model_ac.txt", bench.name),
                                     "wrdata ac_zt.dat", "wrdata model_zt.dat", bench.name)
    except DeckError as error:
        sys.exit(f"model_bench: {error}")
    simulate(folder, "ac_model", header, leaves + [str(folder / "tia_fit.spice")], model_ac_deck,
             ["model_zt.dat", "model_ac.txt"])
    simulate(folder, "ac_transistors", header, top, deck_body(bench), "ac_zt.dat")

    # compare at 10 MHz
    try:
        frequency, (zt_model,) = complex_columns(folder / "model_zt.dat", ["zt"])
        model_ohm = zt_magnitude(frequency, zt_model, FREQUENCY)
        model_ac = read_prints(folder / "model_ac.txt", AC_FIGURES)
        frequency, (zt_transistors,) = complex_columns(folder / "ac_zt.dat", ["zt"])
        transistor_ohm = zt_magnitude(frequency, zt_transistors, FREQUENCY)
    except (RecordError, FitError) as error:
        sys.exit(f"model_bench: {error}")
    for name, figure in (("zt_db", "zt_model_db"), ("zt_err_pct", "zt_err_model_pct"), ("bw_mhz", "bw_model_mhz"),
                         ("zin_ohm", "zin_model_ohm")):
        print(f"{figure} = {model_ac[name]:.6g}")
    print(f"zt10m_model_ohm = {model_ohm:.6g}")
    print(f"zt10m_transistors_ohm = {transistor_ohm:.6g}")
    print(f"err_db = {error_db(model_ohm, transistor_ohm):.6g}")


if __name__ == "__main__":
    main()
