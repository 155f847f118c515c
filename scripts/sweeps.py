"""Long records on the behavioural model: THD against output amplitude and Zt from 1 kHz to
1 GHz at every corner, each on the card fitted at that corner by the model bench.

    sweeps.py FIT OUT [--doc doc]

FIT is the --out folder of `signoff sim signoff/tia.toml model --corner ...`; each corner's
run there holds header.spice, cells.spice and tia_fit.spice. The decks are benches/thd.sp
and benches/ac.sp with the model in place of the transistors; each runs in its own folder
under OUT, two ngspice runs at a time. Writes doc/thd_amplitude.png, doc/model_zt.png and
doc/sweeps.md, and exits non-zero if any run failed or left a missing or garbled record.
"""

import argparse
import datetime
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from model_bench import AC_FIGURES, model_deck, printed_to
from model_fit import FitError, zt_magnitude
from records import RecordError, cells_view, complex_columns, read_prints
from spice_run import ROOT, DeckError, replace_once, simulate
from thd import measure_folder

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
# output amplitude, V peak to peak differential
AMPLITUDES = (0.1, 0.2, 0.4, 0.6, 0.8, 1.0, 1.2, 1.4)
# the specification's THD row: at most -50 dB at 1.0 Vpp
THD_AT = 1.0
THD_MAX_DB = -50.0
ZT_AT = (100e3, 10e6)
VIEW = "model (Verilog-A, parameters fitted at each corner)"
KIT_OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
RUNS_AT_ONCE = 2


def thd_body(osdi, vpp):
    """benches/thd.sp on the model at an output amplitude of vpp differential; the bench
    sets its drive from the feedback resistance that it measures."""
    bench = ROOT / "benches/thd.sp"
    return replace_once(model_deck(bench, osdi), ".param vpp=1.0\n", f".param vpp={vpp:.9g}\n", bench.name)


def ac_body(osdi):
    """benches/ac.sp on the model, swept from 1 kHz in place of 10 kHz, its figures printed
    into ac_figures.txt."""
    bench = ROOT / "benches/ac.sp"
    body = printed_to(model_deck(bench, osdi), "ac_figures.txt", bench.name)
    return replace_once(body, "ac dec 40 10k 1g", "ac dec 40 1k 1g", bench.name)


def spiceinit(pdk_root):
    """ngspice's start-up file for a run folder: one thread and the kit's OSDI models."""
    folder = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["* ngspice start-up of a sweep run (written by scripts/sweeps.py)", "set num_threads=1"]
    for name in KIT_OSDI:
        if not (folder / name).is_file():
            raise DeckError(f"{folder / name} is missing")
        lines.append(f"osdi {folder / name}")
    return "\n".join(lines) + "\n"


# --- reading ------------------------------------------------------------------------------

def read_thd(folder):
    """THD figures of one run, measured as the thd bench's post does, and the output
    amplitude (Vpp of the fundamental) from its gain error and reference."""
    reference, figures = measure_folder(folder)
    figures["vpp"] = 2 * reference["vref"] * (1 + figures["gain_err_pct"] / 100)
    return figures


def read_zt(folder):
    """Frequency, complex Zt and its figures of one ac run: |Zt| at 100 kHz and 10 MHz from
    the record, the bandwidth as the ac deck measured it."""
    frequency, (zt,) = complex_columns(Path(folder) / "ac_zt.dat", ["zt"])
    try:
        figures = {"zt100k": zt_magnitude(frequency, zt, ZT_AT[0]),
                   "zt10m": zt_magnitude(frequency, zt, ZT_AT[1])}
    except FitError as error:
        raise RecordError(f"{folder}/ac_zt.dat: {error}") from error
    figures["bw"] = read_prints(Path(folder) / "ac_figures.txt", AC_FIGURES)["bw_mhz"] * 1e6
    return frequency, zt, figures


# --- tables -------------------------------------------------------------------------------

def thd_table(thd, corners=CORNERS, amplitudes=AMPLITUDES):
    """Markdown table of THD (dB) by corner and amplitude; a failed run is 'failed'."""
    lines = ["| corner | " + " | ".join(f"{vpp:.1f} Vpp" for vpp in amplitudes) + " |",
             "|---|" + "---|" * len(amplitudes)]
    for corner in corners:
        cells = [f"{thd[corner, vpp]['thd_db']:.1f}" if (corner, vpp) in thd else "failed"
                 for vpp in amplitudes]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return lines


def zt_table(zt, corners=CORNERS):
    """Markdown table of |Zt| at 100 kHz and 10 MHz and the -3 dB bandwidth by corner."""
    lines = ["| corner | \\|Zt\\| 100 kHz (ohm) | \\|Zt\\| 10 MHz (ohm) | -3 dB bandwidth (MHz) |",
             "|---|---|---|---|"]
    for corner in corners:
        if corner in zt:
            figures = zt[corner][2]
            lines.append(f"| {corner} | {figures['zt100k']:.1f} | {figures['zt10m']:.1f} | "
                         f"{figures['bw'] / 1e6:.2f} |")
        else:
            lines.append(f"| {corner} | failed | failed | failed |")
    return lines


def misses(thd, corners=CORNERS):
    """Corners whose THD at 1.0 Vpp is above the limit, or was not measured."""
    found = []
    for corner in corners:
        if (corner, THD_AT) not in thd:
            found.append(f"{corner}: no THD at {THD_AT:.1f} Vpp, its run failed")
        elif thd[corner, THD_AT]["thd_db"] > THD_MAX_DB:
            found.append(f"{corner}: THD {thd[corner, THD_AT]['thd_db']:.1f} dB at {THD_AT:.1f} Vpp, "
                         f"above the limit of {THD_MAX_DB:g} dB")
    return found


def shown(path):
    """A path as the report names it: from the project's root where it lies inside."""
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def report(thd, zt, failures, fit, date, view):
    """doc/sweeps.md; view names the drawn blocks' view in the fit's block simulations."""
    lines = [
        "<!-- generated by scripts/sweeps.py (make sweeps); do not edit -->",
        "# Long records on the behavioural model",
        "",
        "View: **model**: the Verilog-A model (model/tia.va, module tia_model) with the card",
        "that the model bench fits at each corner from block simulations (" + view + ",",
        "the other blocks from their schematics). These are model figures, not",
        "sign-off figures; the rows of the specification are signed off on the transistors.",
        "",
        f"Made by `make sweeps` on {date}: `signoff sim signoff/tia.toml model --corner "
        f"{','.join(CORNERS)} -j 2 --out {shown(fit)}`, then `scripts/sweeps.py`, which runs",
        "benches/thd.sp and benches/ac.sp with the model in place of the transistors, in the",
        "benches' own source and load, in one folder a run under build/sweeps/.",
        "",
        "## THD against output amplitude, 1 MHz",
        "",
        "THD (dB) of harmonics 2 to 10 by scripts/thd.py on the thd bench's coherent record",
        "(four periods). The thd bench sets its drive from the feedback resistance that it",
        "measures, for 1.0 Vpp differential; here its target is each column's amplitude (the",
        "fundamental's measured Vpp is in the second table).",
        "",
        "THD (dB):",
        "",
        *thd_table(thd),
        "",
        "Measured Vpp of the fundamental:",
        "",
        "| corner | " + " | ".join(f"{vpp:.1f} Vpp" for vpp in AMPLITUDES) + " |",
        "|---|" + "---|" * len(AMPLITUDES),
    ]
    for corner in CORNERS:
        cells = [f"{thd[corner, vpp]['vpp']:.3f}" if (corner, vpp) in thd else "failed" for vpp in AMPLITUDES]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    lines += ["", "![THD against amplitude](thd_amplitude.png)", "",
              "## Transimpedance, 1 kHz to 1 GHz", "",
              "|Zt| = |Vod| / (2 Id) in the ac bench's mixer source (200 ohm, 20 pF a side) and load",
              "(2 kohm differential, 2 pF a side); the bandwidth is where |Zt| falls 3 dB below its",
              "100 kHz value, as the ac bench measures it.", "", *zt_table(zt), "",
              "![Zt of the model](model_zt.png)", "", "## Misses and failures", ""]
    found = [f"- miss: {miss}" for miss in misses(thd)]
    found += [f"- run failed: {failure}" for failure in failures]
    lines += found or ["None: every run gave its record, and every corner is at or below "
                       f"{THD_MAX_DB:g} dB at {THD_AT:.1f} Vpp on the model."]
    return "\n".join(lines) + "\n"


# --- plots --------------------------------------------------------------------------------

def plot_thd(thd, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6, 4))
    for corner in CORNERS:
        points = [(thd[corner, vpp]["vpp"], thd[corner, vpp]["thd_db"]) for vpp in AMPLITUDES
                  if (corner, vpp) in thd]
        if points:
            axes.plot(*zip(*points), marker="o", label=corner)
    axes.axhline(THD_MAX_DB, color="grey", lw=0.8, ls="--")
    axes.axvline(THD_AT, color="grey", lw=0.5)
    axes.set_xlabel("output amplitude (Vpp differential)")
    axes.set_ylabel("THD (dB)")
    axes.set_title(f"THD at 1 MHz against amplitude\n{VIEW}", fontsize=10)
    axes.grid(True, lw=0.3)
    if axes.get_legend_handles_labels()[0]:
        axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def plot_zt(zt, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 5))
    for corner in CORNERS:
        if corner not in zt:
            continue
        frequency, value, _ = zt[corner]
        top.semilogx(frequency, 20 * numpy.log10(numpy.abs(value)), label=corner)
        bottom.semilogx(frequency, numpy.degrees(numpy.unwrap(numpy.angle(value))), label=corner)
    top.set_ylabel("|Zt| (dBohm)")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    top.set_title(f"transimpedance Vod/Id\n{VIEW}", fontsize=10)
    for axes in (top, bottom):
        axes.grid(True, lw=0.3)
    if top.get_legend_handles_labels()[0]:
        top.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


# --- runs ---------------------------------------------------------------------------------

def run(job):
    """Run one deck; the error text if ngspice or the deck failed, else None."""
    folder, name, header, netlists, body, record = job
    try:
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(spiceinit(os.environ.get("PDK_ROOT", "/opt/pdk")))
        simulate(folder, name, header, netlists, body, record)
    except SystemExit as error:
        return str(error.code)
    except (OSError, DeckError) as error:
        return str(error)
    return None


def main():
    parser = argparse.ArgumentParser(description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("fit", type=Path, help="--out folder of the model bench's signoff sim")
    parser.add_argument("out", type=Path, help="folder for the sweep runs")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc")
    args = parser.parse_args()
    args.fit, args.out = args.fit.resolve(), args.out.resolve()
    osdi = ROOT / "build/model/tia.osdi"
    if not osdi.is_file():
        sys.exit(f"sweeps: {osdi} is missing (make model)")

    # make the decks from each corner's fit
    failures, jobs = [], []
    for corner in CORNERS:
        fit = args.fit / "spec/model" / corner
        try:
            header = (fit / "header.spice").read_text()
            netlists = [str(fit / "cells.spice"), str(fit / "tia_fit.spice")]
            for path in netlists:
                if not Path(path).is_file():
                    raise RecordError(f"{path}: missing file")
            zt_job = (args.out / "zt" / corner, "ac_model", header, netlists, ac_body(osdi),
                      ["ac_zt.dat", "ac_figures.txt"])
            thd_jobs = [(args.out / "thd" / corner / f"{vpp:g}", "thd_model", header, netlists,
                         thd_body(osdi, vpp), ["thd_vod.dat", "thd_ref.txt"])
                        for vpp in AMPLITUDES]
        except (OSError, RecordError, DeckError) as error:
            failures.append(f"{corner}: no decks from the fit: {error}")
            continue
        jobs += [(corner, None, zt_job)] + [(corner, vpp, job) for vpp, job in zip(AMPLITUDES, thd_jobs)]

    # run them, two at a time
    with ThreadPoolExecutor(max_workers=RUNS_AT_ONCE) as pool:
        errors = list(pool.map(run, [job for _, _, job in jobs]))

    # read the records
    thd, zt = {}, {}
    for (corner, vpp, job), error in zip(jobs, errors):
        what = f"{corner} zt" if vpp is None else f"{corner} thd {vpp:g} Vpp"
        if error:
            failures.append(f"{what}: {error}")
            continue
        try:
            if vpp is None:
                zt[corner] = read_zt(job[0])
            else:
                thd[corner, vpp] = read_thd(job[0])
        except RecordError as error:
            failures.append(f"{what}: {error}")

    # the view of the drawn blocks in the fit's block simulations, one for every corner
    views = set()
    for corner in CORNERS:
        try:
            views.add(cells_view(args.fit / "spec/model" / corner))
        except RecordError as error:
            failures.append(f"{corner}: no view of the fit: {error}")
    if len(views) != 1:
        sys.exit(f"sweeps: the fit's runs give {len(views)} views of the drawn blocks: {', '.join(sorted(views))}")
    view = views.pop()

    # write the plots and the report
    args.doc.mkdir(parents=True, exist_ok=True)
    plot_thd(thd, args.doc / "thd_amplitude.png")
    plot_zt(zt, args.doc / "model_zt.png")
    date = datetime.date.today().isoformat()
    (args.doc / "sweeps.md").write_text(report(thd, zt, failures, args.fit, date, view))
    for corner in CORNERS:
        for vpp in (THD_AT, AMPLITUDES[-1]):
            if (corner, vpp) in thd:
                print(f"{corner}: thd at {vpp:.1f} Vpp = {thd[corner, vpp]['thd_db']:.2f} dB")
    for miss in misses(thd):
        print(f"# miss: {miss}")
    print(f"# wrote {args.doc / 'sweeps.md'}, thd_amplitude.png, model_zt.png")
    if failures:
        sys.exit(f"sweeps: {len(failures)} failed, listed in {shown(args.doc / 'sweeps.md')}; "
                 f"the first: {failures[0]}")


if __name__ == "__main__":
    main()
