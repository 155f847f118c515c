# Settling and glitch of a gain-step change
"""Settling time and glitches of the amplifier when glo moves during a tone.

The record holds the differential output vod, the output common mode vocm and the select
pin vglo against time; the reference print holds the tone frequency f0. Each crossing of
glo through half its swing is an edge: rising moves the amplifier from the high to the low
gain step, falling from the low to the high step.

- Steady state: the waveform that the differential output settles to after an edge. It is
  fitted, as a constant and harmonics 1 to 5 of f0, to the last two whole periods before the
  next edge (or before the end of the record), and then extended back to the edge.
- 1 %: one hundredth of the peak amplitude of the fundamental of that steady state.
- settle: the time from the edge until the differential output stays within 1 % of its new
  steady state. The change from the old amplitude to the new one counts as settling.
- glitch_dm: the differential DC step at the edge, the mean of vod over the first whole
  period after the edge less its mean over the last whole period before it.
- glitch_cm: the common-mode excursion, the largest deviation of vocm after the edge from its
  mean over the last whole period before it, with its sign.

The record is read at its own time points, uneven as the simulator writes them: the common
mode's spike at an edge can be under 2 ns wide.

Each figure is printed for each direction, and as the worst over both (the longest settling,
the glitch of largest magnitude, with its sign).
"""
import os
import sys

import numpy

from quiescent import mean_between
from records import RecordError, read_prints, read_table, run_folder

WINDOW_PERIODS = 2
HARMONICS = 5
BAND = 0.01
# the steady-state window ends this fraction of a period before the next edge
GUARD = 0.05
# glo is a CMOS level on a supply of 1.08 V or more
MIN_SWING = 0.5
DIRECTIONS = {True: "to_low", False: "to_high"}
NAMES = {"to_low": "high to low step", "to_high": "low to high step"}


def edges(time, vglo):
    """(time, rising) of each crossing of glo through half its swing."""
    low, high = vglo.min(), vglo.max()
    if high - low < MIN_SWING:
        raise RecordError(f"glo swings {high - low:.3g} V, less than {MIN_SWING:g} V: no edge")
    middle = (low + high) / 2
    above = vglo > middle
    found = []
    for index in numpy.flatnonzero(above[1:] != above[:-1]):
        fraction = (middle - vglo[index]) / (vglo[index + 1] - vglo[index])
        found.append((time[index] + fraction * (time[index + 1] - time[index]), bool(above[index + 1])))
    return found


def steady_state(time, vod, f0, start, stop):
    """Fitted constant and harmonics of f0 over [start, stop], as a function of time."""
    inside = (time >= start) & (time <= stop)
    if numpy.count_nonzero(inside) < 4 * HARMONICS + 2:
        raise RecordError(f"{numpy.count_nonzero(inside)} samples from {start:.6g} s to {stop:.6g} s, "
                          f"at least {4 * HARMONICS + 2} needed")

    def basis(instants):
        phase = 2 * numpy.pi * f0 * instants
        columns = [numpy.ones_like(instants)]
        for harmonic in range(1, HARMONICS + 1):
            columns += [numpy.cos(harmonic * phase), numpy.sin(harmonic * phase)]
        return numpy.stack(columns, axis=1)

    coefficients = numpy.linalg.lstsq(basis(time[inside]), vod[inside], rcond=None)[0]
    amplitude = numpy.hypot(coefficients[1], coefficients[2])
    return (lambda instants: basis(instants) @ coefficients), amplitude


def measure_edge(time, vod, vocm, f0, edge, stop):
    """Figures of one edge at time edge whose steady state ends at stop."""
    period = 1 / f0
    start = stop - WINDOW_PERIODS * period
    # check room before and after the edge
    if edge - period < time[0]:
        raise RecordError(f"edge at {edge:.6g} s: less than a period of record before it")
    if start - edge < period:
        raise RecordError(f"edge at {edge:.6g} s: less than {WINDOW_PERIODS + 1} periods "
                          "before the next edge or the end of the record")
    # a sample within a millionth of a period of the window's start is in the window
    start -= 1e-6 * period
    fit, amplitude = steady_state(time, vod, f0, start, stop)
    if amplitude <= 0:
        raise RecordError(f"edge at {edge:.6g} s: no tone after the edge")
    band = BAND * amplitude
    # check the window itself is steady
    inside = (time >= start) & (time <= stop)
    residual = numpy.abs(vod[inside] - fit(time[inside])).max()
    if residual > band:
        raise RecordError(f"edge at {edge:.6g} s: vod strays {1e3 * residual:.3g} mV from a steady "
                          f"tone in its last {WINDOW_PERIODS} periods, more than 1 % ({1e3 * band:.3g} mV)")
    # find the last sample outside the band
    after = numpy.flatnonzero((time > edge) & (time < start))
    error = numpy.abs(vod[after] - fit(time[after]))
    outside = numpy.flatnonzero(error > band)
    if outside.size == 0:
        settle = 0.0
    elif outside[-1] == after.size - 1:
        raise RecordError(f"edge at {edge:.6g} s: vod is still outside 1 % of its steady state "
                          f"{(start - edge) * 1e6:.3g} us after the edge")
    else:
        last = outside[-1]
        fraction = (error[last] - band) / (error[last] - error[last + 1])
        settle = time[after[last]] + fraction * (time[after[last + 1]] - time[after[last]]) - edge
    # take the DC step and the common-mode excursion
    step = mean_between(time, vod, edge, edge + period) - mean_between(time, vod, edge - period, edge)
    level = mean_between(time, vocm, edge - period, edge)
    deviation = vocm[after] - level
    excursion = deviation[numpy.argmax(numpy.abs(deviation))]
    return {"settle_us": 1e6 * settle, "glitch_dm_mv": 1e3 * step, "glitch_cm_mv": 1e3 * excursion,
            "amplitude": amplitude, "band": band}


def measure(time, vod, vocm, vglo, f0):
    """Figures of every edge as (time, direction, figures), and the worst of each figure by direction."""
    if f0 <= 0:
        raise RecordError(f"f0 {f0:g} Hz is not positive")
    if numpy.any(numpy.diff(time) <= 0):
        raise RecordError("time is not increasing")
    found = edges(time, vglo)
    directions = {DIRECTIONS[rising] for _, rising in found}
    if directions != set(DIRECTIONS.values()):
        raise RecordError(f"{len(found)} edges of glo, not both directions")
    results = []
    for number, (edge, rising) in enumerate(found):
        stop = found[number + 1][0] - GUARD / f0 if number + 1 < len(found) else time[-1]
        results.append((edge, DIRECTIONS[rising], measure_edge(time, vod, vocm, f0, edge, stop)))
    worst = {}
    for direction in DIRECTIONS.values():
        mine = [figures for _, name, figures in results if name == direction]
        worst[direction] = {
            "settle_us": max(figures["settle_us"] for figures in mine),
            "glitch_dm_mv": max((figures["glitch_dm_mv"] for figures in mine), key=abs),
            "glitch_cm_mv": max((figures["glitch_cm_mv"] for figures in mine), key=abs),
        }
    return results, worst


def measure_folder(folder):
    time, vod, vocm, vglo = read_table(os.path.join(folder, "modechange.dat"),
                                       ["time", "vod", "vocm", "vglo"])
    reference = read_prints(os.path.join(folder, "modechange_ref.txt"), ["f0"])
    try:
        return measure(time, vod, vocm, vglo, reference["f0"])
    except RecordError as error:
        raise RecordError(f"{folder}: {error}") from error


def main():
    folder = run_folder("settling and glitches of modechange.dat")
    # measure each edge
    try:
        results, worst = measure_folder(folder)
    except RecordError as error:
        sys.exit(f"modechange: {error}")
    for edge, direction, figures in results:
        print(f"# modechange: edge at {1e6 * edge:.4f} us, {NAMES[direction]}: settle "
              f"{figures['settle_us']:.4g} us within {1e3 * figures['band']:.3g} mV of a "
              f"{1e3 * figures['amplitude']:.4g} mV tone, DC step {figures['glitch_dm_mv']:.4g} mV, "
              f"common mode {figures['glitch_cm_mv']:.4g} mV")
    # print figures by direction, then the worst
    for direction, figures in worst.items():
        for name, value in figures.items():
            base, unit = name.rsplit("_", 1)
            print(f"{base}_{direction}_{unit} = {value:.6g}")
    print(f"settle_us = {max(figures['settle_us'] for figures in worst.values()):.6g}")
    for name in ("glitch_dm_mv", "glitch_cm_mv"):
        print(f"{name} = {max((figures[name] for figures in worst.values()), key=abs):.6g}")


if __name__ == "__main__":
    main()
