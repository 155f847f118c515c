# Overload recovery time of the differential output
import os
import sys

import numpy

from records import RecordError, print_figures, read_prints, read_table, run_folder

# the final value is the mean of the last part of each window, which must stay in the band
FINAL_SHARE = 0.2
# wrdata prints 9 significant digits: a time is off by up to 1e-8 of the largest time
ROUNDING = 1e-8
REFERENCE = ["release_low", "release_high", "window", "band", "fullscale"]


def recovery(time, vod, release, window, band, fullscale, side):
    """Time from release until vod stays within band of its final value, in the window
    that follows; side is -1 where the overload drove the output low, +1 where high."""
    slack = ROUNDING * numpy.abs(time).max()
    inside = (time >= release - slack) & (time < release + window - slack)
    if time[0] > release or time[-1] < release + window * (1 - 1e-6):
        raise RecordError(f"record {time[0]:.6g} to {time[-1]:.6g} s does not hold the window "
                          f"{release:.6g} to {release + window:.6g} s")
    if inside.sum() < 20:
        raise RecordError(f"{inside.sum()} samples in the window after {release:.6g} s, too few")
    times, values = time[inside], vod[inside]
    # final value, settled over the last part of the window
    tail = times >= times[-1] - FINAL_SHARE * window
    final = values[tail].mean()
    if numpy.abs(values[tail] - final).max() > band:
        raise RecordError(f"output not settled within {band:g} V by {times[-1]:.6g} s "
                          f"(spread {numpy.ptp(values[tail]):.3g} V over the last {FINAL_SHARE:.0%})")
    # overload at release: beyond full scale on the driven side of the final value
    start = values[0] - final
    if side * start < fullscale:
        raise RecordError(f"output at release {release:.6g} s lies {start:+.3g} V from its final "
                          f"value, not beyond {side * fullscale:+.3g} V: no overload on that side")
    outside = numpy.nonzero(numpy.abs(values - final) > band)[0]
    return times[outside[-1] + 1] - release if len(outside) else 0.0


def measure(time, vod, release_low, release_high, window, band, fullscale):
    """Recovery after each release (ns) and the worse of the two."""
    if window <= 0 or band <= 0 or fullscale <= band:
        raise RecordError(f"window {window:g} s, band {band:g} V and full scale {fullscale:g} V "
                          "must be positive, full scale above the band")
    low = recovery(time, vod, release_low, window, band, fullscale, -1)
    high = recovery(time, vod, release_high, window, band, fullscale, +1)
    return {"recovery_ns": 1e9 * max(low, high), "recovery_low_ns": 1e9 * low, "recovery_high_ns": 1e9 * high}


def measure_folder(folder):
    """The reference and the recovery figures of the records in one run folder."""
    time, vod = read_table(os.path.join(folder, "recovery_vod.dat"), ["time", "vod"])
    reference = read_prints(os.path.join(folder, "recovery_ref.txt"), REFERENCE)
    if numpy.any(numpy.diff(time) <= 0):
        raise RecordError(f"{folder}: time is not increasing")
    try:
        return reference, measure(time, vod, **reference)
    except RecordError as error:
        raise RecordError(f"{folder}: {error}") from error


def main():
    folder = run_folder("recovery of recovery_vod.dat against recovery_ref.txt")
    # read and measure the records
    try:
        reference, figures = measure_folder(folder)
    except RecordError as error:
        sys.exit(f"recovery: {error}")
    print(f"# recovery: releases at {reference['release_low']:g} and {reference['release_high']:g} s, "
          f"band {reference['band']:g} V")
    print_figures(figures)


if __name__ == "__main__":
    main()
