# Phase margin from loop-gain records
import os
import re
import sys

import numpy

from records import RecordError, read_table

USAGE = "usage: python3 scripts/phase_margin.py FIGURE=FILE[,FILE...] [FIGURE=FILE...]"


def margin(frequency, loop):
    """Worst phase margin (deg) over the falling unity crossings of T, and its crossover (Hz)."""
    # check record
    if len(frequency) < 10:
        raise RecordError(f"{len(frequency)} points, at least 10 needed")
    if frequency[0] <= 0 or numpy.any(numpy.diff(frequency) <= 0):
        raise RecordError("frequency is not positive and increasing")
    magnitude = numpy.abs(loop)
    if magnitude[0] <= 1:
        raise RecordError(f"|T| = {magnitude[0]:.3g} at {frequency[0]:.3g} Hz: no loop gain")
    if magnitude[-1] >= 1:
        raise RecordError(f"|T| = {magnitude[-1]:.3g} at {frequency[-1]:.3g} Hz: ends before crossover")
    # unwrap phase, first point in (-270, 90]
    start = numpy.angle(loop[0], deg=True)
    start = start - 360 if start > 90 else start
    phase = numpy.degrees(numpy.unwrap(numpy.angle(loop)))
    phase += start - phase[0]
    # find falling crossings, one at least since |T| starts above 1 and ends below
    falling = numpy.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    # interpolate log|T| against log f
    above, below = numpy.log(magnitude[falling]), numpy.log(magnitude[falling + 1])
    fraction = above / (above - below)
    crossover = frequency[falling] * (frequency[falling + 1] / frequency[falling]) ** fraction
    margins = 180 + phase[falling] + fraction * (phase[falling + 1] - phase[falling])
    # a margin outside (-180, 180] means the phase wound a whole turn on the way: unreadable
    wound = (margins > 180) | (margins <= -180)
    if numpy.any(wound):
        raise RecordError(f"phase at the crossover near {crossover[wound][0]:.4g} Hz gives "
                          f"{margins[wound][0]:.1f} deg: the phase winds a whole turn, "
                          "so the margin cannot be read")
    worst = numpy.argmin(margins)
    return margins[worst], crossover[worst]


def figures_of(arguments):
    """Map FIGURE to its list of files from FIGURE=FILE[,FILE...] arguments."""
    figures = {}
    for argument in arguments:
        figure, equals, files = argument.partition("=")
        names = files.split(",")
        if not equals or not re.fullmatch(r"[A-Za-z_]\w*", figure) or not all(names):
            raise RecordError(f"argument {argument!r} is not FIGURE=FILE[,FILE...]")
        if figure in figures:
            raise RecordError(f"figure {figure} given twice")
        figures[figure] = names
    return figures


def main(arguments):
    try:
        figures = figures_of(arguments)
        if not figures:
            raise RecordError(USAGE)
        folder = os.environ.get("SIGNOFF_DIR", "")
        for figure, names in figures.items():
            results = []
            for name in names:
                # read one loop record
                if not os.path.isabs(name) and not folder:
                    raise RecordError(f"{name}: relative file and SIGNOFF_DIR is not set")
                path = os.path.join(folder, name)
                frequency, real, imaginary = read_table(path, ["frequency", "t", "t"])
                try:
                    result, crossover = margin(frequency, real + 1j * imaginary)
                except RecordError as error:
                    raise RecordError(f"{path}: {error}") from None
                print(f"# {figure}: {name} margin {result:.2f} deg at crossover {crossover:.4g} Hz")
                results.append(result)
            # print worst over files
            print(f"{figure} = {min(results):.6g}")
    except RecordError as error:
        sys.exit(f"phase_margin: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
