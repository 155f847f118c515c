"""Datasheet curves from the records of signoff sim runs.

    plots.py --curves SPEC --iq SPEC [--corners tt,ss_cold,...] [--out doc]

--curves is the spec folder of a run of the ac, loop and noisespec benches, one folder a corner
under each bench; --iq that of the iq bench at tt swept over temperature and supply; --thd that
of the thdamp bench (benches/thd.sp) at each corner and amplitude, drawn beside the model's
THD table in --model-thd (doc/sweeps.md, written by make sweeps); each --iq-mismatch that of the
iq bench over the fixed-seed mismatch run at one corner and supply, drawn as one histogram. Each plot names the view of
the drawn blocks that its runs simulated, read from the cells beside each record. A record that is
missing or unreadable stops the script before its plot is drawn.
"""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from records import RecordError, cells_view, lines_of, number, read_table  # noqa: E402
from thd import measure_folder  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
SUPPLIES = (1.08, 1.32)
NOISE_SPAN = (10e3, 100e6)
# differential output amplitudes of the THD curve, V peak to peak
AMPLITUDES = (0.2, 0.5, 1.0, 1.2, 1.4)
THD_RUN = re.compile(r"(?P<corner>[a-z0-9_]+)_vpp_(?P<vpp>[0-9.]+)$")
# the specification's THD row
THD_AT, THD_MAX_DB = 1.0, -50.0
# the specification's Iq window as locked, uA
IQ_WINDOW = (130.0, 270.0)
IQ_SAMPLE = re.compile(r"(?P<point>[a-z0-9_.]+)_sample_(?P<seed>\d+)$")
DPI = 80


def run_view(folder):
    """View of the drawn blocks in one run folder (records.cells_view)."""
    return cells_view(folder)


def one_view(folders):
    """The view shared by every run; runs of mixed views are not one plot."""
    views = {run_view(Path(folder)) for folder in folders}
    if len(views) != 1:
        raise RecordError(f"runs of mixed views: {', '.join(sorted(views))}")
    return views.pop()


def sweep(path, name):
    """Frequency and complex value of a wrdata record 'frequency NAME NAME' (real, imaginary)."""
    frequency, real, imaginary = read_table(path, ["frequency", name, name])
    check_frequency(path, frequency)
    return frequency, real + 1j * imaginary


def check_frequency(path, frequency):
    if len(frequency) < 2 or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise RecordError(f"{path}: frequency is not positive and increasing")


def phase_deg(value, reference):
    """Unwrapped phase in degrees, shifted by whole turns to start within 180 deg of reference."""
    phase = np.degrees(np.unwrap(np.angle(value)))
    return phase - 360 * np.round((phase[0] - reference) / 360)


def bode(records, name, reference, title, ylabel):
    """Magnitude (dB) and phase of each (corner, record) overlaid; every record read first."""
    curves = [(corner, *sweep(path, name)) for corner, path in records]
    view = one_view(path.parent for _, path in records)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 5))
    for corner, frequency, value in curves:
        top.semilogx(frequency, 20 * np.log10(np.abs(value)), label=corner)
        bottom.semilogx(frequency, phase_deg(value, reference), label=corner)
    top.set_ylabel(ylabel)
    top.legend(fontsize=8)
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    for axes in (top, bottom):
        axes.grid(True, which="both", lw=0.3)
    top.set_title(f"{title}, {view}\ncorners {' '.join(corner for corner, _ in records)}", fontsize=10)
    return figure, top, bottom


def zt_plot(records, out):
    """|Zt| and its phase from the ac bench's ac_zt.dat, one (corner, path) a curve."""
    figure, _, _ = bode(records, "zt", 180, "transimpedance Vod/Id", "|Zt| (dBohm)")
    save(figure, out)


def loop_plot(records, out):
    """Main loop gain T, differential, from the loop bench's loop_dm.dat."""
    figure, top, bottom = bode(records, "t", 0, "main loop gain T, differential", "|T| (dB)")
    top.axhline(0, color="grey", lw=0.8)
    bottom.axhline(-180, color="grey", lw=0.8)
    save(figure, out)


def noise_plot(records, out):
    """Input-referred current noise (pA/rtHz referred to Id) from noisespec.dat, 10 kHz to 100 MHz."""
    curves = []
    for corner, path in records:
        frequency, noise = read_table(path, ["frequency", "in_pa"])
        check_frequency(path, frequency)
        low, high = NOISE_SPAN
        if frequency[0] > low * 1.001 or frequency[-1] < high * 0.999:
            raise RecordError(f"{path}: spans {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, "
                              f"not {low:.4g} to {high:.4g} Hz")
        if np.any(noise <= 0):
            raise RecordError(f"{path}: noise density not positive")
        curves.append((corner, frequency, noise))
    view = one_view(path.parent for _, path in records)
    figure, axes = plt.subplots(figsize=(6, 4))
    for corner, frequency, noise in curves:
        axes.loglog(frequency, noise, label=corner)
    axes.set_xlim(*NOISE_SPAN)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input current noise (pA/rtHz)")
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=8)
    axes.set_title(f"input-referred current noise of Id, {view}\n"
                   f"corners {' '.join(corner for corner, _ in records)}", fontsize=10)
    save(figure, out)


HEADER_TEMP = re.compile(r"\.temp\s+(\S+)$", re.I)
HEADER_VDD = re.compile(r"\.param\s+vdd\s*=\s*(\S+)$", re.I)
HEADER_MOS = re.compile(r"\.lib\s+\S*cornerMOSlv\.lib\s+(\S+)$", re.I)


def iq_point(folder):
    """(process library, temp, vdd, iq_ua) of one iq run: its header and its printed figure."""
    header = folder / "header.spice"
    found = {}
    for line_number, fields in lines_of(header):
        line = " ".join(fields)
        for key, pattern in (("temp", HEADER_TEMP), ("vdd", HEADER_VDD), ("mos", HEADER_MOS)):
            match = pattern.match(line)
            if match:
                if key in found:
                    raise RecordError(f"{header}:{line_number}: {key} given twice")
                found[key] = match.group(1) if key == "mos" else number(header, line_number, match.group(1))
    missing = [key for key in ("temp", "vdd", "mos") if key not in found]
    if missing:
        raise RecordError(f"{header}: no {' '.join(missing)} line")
    log = folder / "command.log"
    values = [(line_number, fields) for line_number, fields in lines_of(log) if fields[0] == "iq_ua"]
    if len(values) != 1:
        raise RecordError(f"{log}: {len(values)} iq_ua lines, expected 1")
    line_number, fields = values[0]
    if len(fields) != 3 or fields[1] != "=":
        raise RecordError(f"{log}:{line_number}: not an 'iq_ua = number' line")
    return found["mos"], found["temp"], found["vdd"], number(log, line_number, fields[2])


def iq_temp_plot(folders, out, supplies=SUPPLIES):
    """Iq against temperature, one curve a supply, from the iq bench's run folders at tt."""
    points = [iq_point(Path(folder)) for folder in folders]
    libraries = {point[0] for point in points}
    if libraries != {"mos_tt"}:
        raise RecordError(f"iq runs on {', '.join(sorted(libraries))}, expected mos_tt alone "
                          "(tt, no mismatch)")
    view = one_view(folders)
    seen = set()
    for _, temp, vdd, _ in points:
        if (temp, vdd) in seen:
            raise RecordError(f"iq: two runs at {temp:g} C and {vdd:g} V")
        seen.add((temp, vdd))
    other = [vdd for _, _, vdd, _ in points if min(abs(vdd - supply) for supply in supplies) >= 1e-6]
    if other:
        raise RecordError(f"iq: runs at {', '.join(f'{vdd:g}' for vdd in sorted(set(other)))} V, "
                          f"expected {', '.join(f'{supply:g}' for supply in supplies)} V")
    figure, axes = plt.subplots(figsize=(6, 4))
    for supply in supplies:
        curve = sorted((temp, iq) for _, temp, vdd, iq in points if abs(vdd - supply) < 1e-6)
        if len(curve) < 2:
            raise RecordError(f"iq: {len(curve)} runs at {supply:g} V, expected 2 or more")
        temps, iqs = zip(*curve)
        axes.plot(temps, iqs, "o-", label=f"vdd {supply:g} V")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("output-stage Iq (uA)")
    axes.grid(True, lw=0.3)
    axes.legend(fontsize=8)
    axes.set_title(f"output-stage quiescent current, {view}\n"
                   "corner tt, nominal (no mismatch)", fontsize=10)
    save(figure, out)


def iq_samples(folder):
    """(point, view, nominal iq_ua or None, sample iq_ua by seed) of one iq mismatch run: the
    run folders POINT_sample_N and, where it is there, the nominal run POINT beside them. Every
    sample must share one corner's header, and two samples are the least that make a spread."""
    runs = sorted(path for path in folder.glob("*") if path.is_dir())
    samples, points, headers = {}, set(), set()
    for run in runs:
        match = IQ_SAMPLE.match(run.name)
        if not match:
            continue
        library, temp, vdd, iq = iq_point(run)
        points.add(match["point"])
        headers.add((library, temp, vdd))
        samples[int(match["seed"])] = iq
    if len(samples) < 2:
        raise RecordError(f"{folder}: {len(samples)} mismatch samples, expected 2 or more")
    if len(points) != 1 or len(headers) != 1:
        raise RecordError(f"{folder}: samples of {len(points)} points and {len(headers)} corners, expected one")
    point = points.pop()
    nominal = folder / point
    value = iq_point(nominal)[3] if nominal.is_dir() else None
    return point, one_view(run for run in runs if IQ_SAMPLE.match(run.name)), value, samples


def iq_mismatch_plot(sets, out, window=IQ_WINDOW):
    """Histograms of Iq over the mismatch run, one a corner and supply, with the window."""
    views = {view for _, view, _, _ in sets}
    if len(views) != 1:
        raise RecordError(f"iq mismatch runs of mixed views: {', '.join(sorted(views))}")
    figure, axes = plt.subplots(figsize=(6, 4))
    low = min(window[0], *(min(samples.values()) for *_, samples in sets)) - 10
    high = max(window[1], *(max(samples.values()) for *_, samples in sets)) + 10
    bins = np.arange(np.floor(low / 5) * 5, high + 5, 5)
    for index, (point, _, nominal, samples) in enumerate(sets):
        values = list(samples.values())
        colour = f"C{index}"
        axes.hist(values, bins=bins, color=colour, alpha=0.6,
                  label=f"{point.replace('_vdd_', ', ')} V: {len(values)} samples, "
                        f"{min(values):.0f} to {max(values):.0f} uA")
        if nominal is not None:
            axes.axvline(nominal, color=colour, lw=1.0, ls="--")
    for edge in window:
        axes.axvline(edge, color="grey", lw=1.2, ls=":")
    axes.set_xlabel("output-stage Iq (uA)")
    axes.set_ylabel("samples")
    axes.grid(True, lw=0.3)
    axes.legend(fontsize=7)
    axes.set_title(f"Iq over the fixed-seed mismatch run, {views.pop()}\n"
                   f"window {window[0]:g} to {window[1]:g} uA dotted, nominal dashed", fontsize=10)
    save(figure, out)


def thd_runs(folder, corners, amplitudes=AMPLITUDES):
    """THD (dB) by (corner, vpp) of the thdamp runs under folder, one run folder CORNER_vpp_VPP
    each; every pair must be there once, and each record must be driven at its vpp."""
    found = {}
    for run in sorted(path for path in folder.glob("*") if path.is_dir()):
        match = THD_RUN.match(run.name)
        if not match or match["corner"] not in corners:
            raise RecordError(f"{run}: not a run at one of the corners {', '.join(corners)} and an amplitude")
        vpp = float(match["vpp"])
        reference, figures = measure_folder(run)
        if abs(2 * reference["vref"] - vpp) > 1e-3 * vpp:
            raise RecordError(f"{run}: driven for {2 * reference['vref']:.4g} Vpp, not {vpp:g} Vpp")
        found[match["corner"], vpp] = figures["thd_db"]
    missing = [f"{corner} {vpp:g} Vpp" for corner in corners for vpp in amplitudes
               if not any(key[0] == corner and abs(key[1] - vpp) < 1e-9 for key in found)]
    if missing:
        raise RecordError(f"{folder}: no thd run at {', '.join(missing)}")
    return {(corner, vpp): value for (corner, vpp), value in found.items()
            if any(abs(vpp - amplitude) < 1e-9 for amplitude in amplitudes)}


SWEEPS_THD = "## THD against output amplitude"
SWEEPS_RUN = re.compile(r"Made by `make sweeps` on (\d{4}-\d{2}-\d{2})")


def model_thd(path, corners):
    """The model's THD (dB) by (corner, vpp) and the date of its run, from the first table
    under the THD heading of doc/sweeps.md; a failed run's cell stays out."""
    lines = [(line_number, " ".join(fields)) for line_number, fields in lines_of(path)]
    dates = [SWEEPS_RUN.search(line) for _, line in lines]
    dates = [match[1] for match in dates if match]
    if len(dates) != 1:
        raise RecordError(f"{path}: {len(dates)} 'Made by `make sweeps` on DATE' lines, expected 1")
    starts = [index for index, (_, line) in enumerate(lines) if line.startswith(SWEEPS_THD)]
    if len(starts) != 1:
        raise RecordError(f"{path}: {len(starts)} headings {SWEEPS_THD!r}, expected 1")
    # the first table under the heading: consecutive lines that start with '|'
    rows = []
    for line_number, line in lines[starts[0] + 1:]:
        if line.startswith("|") and (not rows or line_number == rows[-1][0] + 1):
            rows.append((line_number, line))
        elif rows:
            break
    if len(rows) < 3:
        raise RecordError(f"{path}: no table under {SWEEPS_THD!r}")
    (header_number, header), table = rows[0], rows[2:]
    cells = [cell.strip() for cell in header.strip("|").split("|")]
    if cells[0] != "corner" or not all(cell.endswith(" Vpp") for cell in cells[1:]):
        raise RecordError(f"{path}:{header_number}: not a 'corner | V Vpp' header: {header!r}")
    amplitudes = [number(path, header_number, cell[:-4]) for cell in cells[1:]]
    found = {}
    for line_number, line in table:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(amplitudes) + 1:
            raise RecordError(f"{path}:{line_number}: {len(cells)} cells, expected {len(amplitudes) + 1}")
        for vpp, cell in zip(amplitudes, cells[1:]):
            if cell != "failed":
                found[cells[0], vpp] = number(path, line_number, cell)
    missing = [corner for corner in corners if not any(key[0] == corner for key in found)]
    if missing:
        raise RecordError(f"{path}: no model THD at {', '.join(missing)}")
    return found, dates[0]


def thd_table(transistors, model, corners, amplitudes=AMPLITUDES):
    """Markdown lines: THD of the transistors, of the model and their difference, by corner and
    amplitude; '-' where the model has no point at that amplitude."""
    lines = ["| corner | " + " | ".join(f"{vpp:g} Vpp" for vpp in amplitudes) + " |",
             "|---|" + "---|" * len(amplitudes)]
    for corner in corners:
        cells = []
        for vpp in amplitudes:
            mine = transistors[corner, vpp]
            theirs = model.get((corner, vpp))
            cells.append(f"{mine:.1f} / -" if theirs is None else f"{mine:.1f} / {theirs:.1f} ({mine - theirs:+.1f})")
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return lines


def thd_plot(transistors, model, model_date, corners, view, out):
    """THD against amplitude: the transistors' runs solid, the model's table dashed, one colour a corner."""
    figure, axes = plt.subplots(figsize=(6, 4))
    for index, corner in enumerate(corners):
        colour = f"C{index}"
        points = sorted((vpp, value) for (name, vpp), value in transistors.items() if name == corner)
        axes.plot(*zip(*points), "o-", color=colour, label=f"{corner}")
        points = sorted((vpp, value) for (name, vpp), value in model.items() if name == corner)
        axes.plot(*zip(*points), "--", color=colour, lw=0.8)
    axes.plot([], [], "k-", marker="o", label="transistors")
    axes.plot([], [], "k--", lw=0.8, label="model (clip only)")
    axes.axhline(THD_MAX_DB, color="grey", lw=0.8, ls=":")
    axes.axvline(THD_AT, color="grey", lw=0.5)
    axes.set_xlabel("output amplitude (Vpp differential)")
    axes.set_ylabel("THD at 1 MHz (dB)")
    axes.grid(True, lw=0.3)
    axes.legend(fontsize=7, ncol=2)
    axes.set_title(f"THD against amplitude: transistors, {view}\n"
                   f"model dashed (make sweeps, {model_date})", fontsize=10)
    save(figure, out)


def save(figure, out):
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="datasheet curves from signoff sim records")
    parser.add_argument("--curves", type=Path, required=True,
                        help="spec folder of a signoff sim of the ac, loop and noisespec benches")
    parser.add_argument("--iq", type=Path, required=True,
                        help="spec folder of a signoff sim of the iq bench at tt over temp and vdd")
    parser.add_argument("--thd", type=Path, required=True,
                        help="spec folder of a signoff sim of the thdamp bench at each corner and amplitude")
    parser.add_argument("--iq-mismatch", type=Path, action="append", default=[],
                        help="spec folder of a signoff sim of the iq bench over the mismatch run at one "
                             "corner and supply; give it once for each")
    parser.add_argument("--model-thd", type=Path, default=Path("doc/sweeps.md"),
                        help="the model's THD table, written by make sweeps")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners of the curves, with commas")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    args = parser.parse_args()
    corners = [corner for corner in args.corners.split(",") if corner]

    try:
        # each bench's record at each corner, into its plot
        for name, bench, record, draw in (("zt.png", "ac", "ac_zt.dat", zt_plot),
                                          ("loop_gain.png", "loop", "loop_dm.dat", loop_plot),
                                          ("noise.png", "noisespec", "noisespec.dat", noise_plot)):
            print(f"# plotting {bench}/{{{','.join(corners)}}}/{record} into {args.out / name}")
            draw([(corner, args.curves / bench / corner / record) for corner in corners], args.out / name)
        # every run of the iq sweep
        folders = sorted(path for path in (args.iq / "iq").glob("*") if path.is_dir())
        if not folders:
            raise RecordError(f"{args.iq / 'iq'}: no iq runs")
        print(f"# plotting {len(folders)} iq runs into {args.out / 'iq_temp.png'}")
        iq_temp_plot(folders, args.out / "iq_temp.png")
        # Iq over the mismatch run at each corner given
        if args.iq_mismatch:
            sets = [iq_samples(folder / "iq") for folder in args.iq_mismatch]
            for point, view, nominal, samples in sets:
                values = list(samples.values())
                print(f"# iq {point} ({view}): {len(values)} samples, {min(values):.1f} to "
                      f"{max(values):.1f} uA, mean {np.mean(values):.1f}, sigma {np.std(values, ddof=1):.1f}"
                      + ("" if nominal is None else f", nominal {nominal:.1f}"))
            print(f"# plotting {len(sets)} iq mismatch runs into {args.out / 'iq_mismatch.png'}")
            iq_mismatch_plot(sets, args.out / "iq_mismatch.png")
        # THD of every corner and amplitude beside the model's
        runs = args.thd / "thdamp"
        print(f"# measuring the thd runs in {runs} and reading the model's THD from {args.model_thd}")
        transistors = thd_runs(runs, corners)
        model, model_date = model_thd(args.model_thd, corners)
        view = one_view(path for path in runs.glob("*") if path.is_dir())
        print(f"# THD (dB) at 1 MHz, transistors ({view}) / model (make sweeps, {model_date}) (difference):")
        for line in thd_table(transistors, model, corners):
            print(f"# {line}")
        print(f"# plotting THD against amplitude into {args.out / 'thd_transistors.png'}")
        thd_plot(transistors, model, model_date, corners, view, args.out / "thd_transistors.png")
    except RecordError as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()
