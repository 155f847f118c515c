# Quiescent current of the output stage
import argparse
import os
import sys

import numpy

from records import RecordError, read_table

# halves of the window agree within 0.5 % of its mean
SETTLED = 0.005


def mean_between(time, current, start, stop):
    """Time-weighted mean (trapezoid) of current from start to stop."""
    inside = (time > start) & (time < stop)
    edges = numpy.concatenate(([start], time[inside], [stop]))
    values = numpy.interp(edges, time, current)
    return numpy.sum(numpy.diff(edges) * (values[1:] + values[:-1]) / 2) / (stop - start)


def window_means(time, current, fraction):
    """Means (A) of the final window of a run and of its two halves."""
    if numpy.any(numpy.diff(time) <= 0):
        raise RecordError("time is not increasing")
    stop = time[-1]
    start = stop - fraction * (stop - time[0])
    middle = (start + stop) / 2
    # check resolution of each half
    for low, high in ((start, middle), (middle, stop)):
        if numpy.count_nonzero((time >= low) & (time <= high)) < 2:
            raise RecordError(f"fewer than 2 samples from {low:.4g} s to {high:.4g} s; widen --window")
    return (mean_between(time, current, start, stop),
            mean_between(time, current, start, middle),
            mean_between(time, current, middle, stop))


def quiescent(path, fraction):
    """Mean current (uA) of the final window of one record, or its reason for not having settled."""
    time, current = read_table(path, ["time", "i_vddo"])
    try:
        mean, first, second = (1e6 * value for value in window_means(time, current, fraction))
    except RecordError as error:
        raise RecordError(f"{path}: {error}") from None
    print(f"# {path}: {len(time)} samples, final {100 * fraction:g} % of the run, "
          f"halves {first:.6g} and {second:.6g} uA")
    # check settling
    if abs(first - second) > SETTLED * abs(mean):
        return mean, (f"halves {first:.6g} and {second:.6g} uA differ by more than "
                      f"{100 * SETTLED:g} % of the mean {mean:.6g} uA")
    return mean, None


def main():
    parser = argparse.ArgumentParser(description="quiescent current from iq.dat")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="folder of iq.dat (default $SIGNOFF_DIR)")
    parser.add_argument("--window", type=float, default=0.1,
                        help="final fraction of the run that is averaged (default 0.1)")
    parser.add_argument("--typical", help="iq record of the typical run, relative to the folder")
    options = parser.parse_args()
    if not options.dir:
        parser.error("no --dir given and SIGNOFF_DIR is not set")
    if not 0 < options.window <= 1:
        parser.error(f"--window {options.window:g} is not in (0, 1]")
    try:
        # measure the run and the typical run
        mean, unsettled = quiescent(os.path.join(options.dir, "iq.dat"), options.window)
        if options.typical:
            typical_path = os.path.join(options.dir, options.typical)
            typical, typical_unsettled = quiescent(typical_path, options.window)
            if typical_unsettled:
                raise RecordError(f"typical record {options.typical} not settled: {typical_unsettled}")
            if typical == 0:
                raise RecordError(f"typical record {options.typical} draws no current")
    except RecordError as error:
        sys.exit(f"quiescent: {error}")
    # print figures, nan when not settled
    if unsettled:
        print(f"# not settled: {unsettled}")
        mean = float("nan")
    print(f"iq_ua = {mean:.6g}")
    if options.typical:
        print(f"iq_ratio = {mean / typical:.6g}")


if __name__ == "__main__":
    main()
