# Generator of the mode-change test records in tests/cases
import math
import pathlib

import numpy

from make_cases import table, write_cases

F0 = 1e6
STEP = 10e-9
LEVEL = 1.2
# the error rises with this time constant, so the record has no jump
ONSET = 20e-9


class Edge:
    """One glo edge: its time, direction and the error that follows it.

    The edge falls on a zero of the tone, where the differential output turns to the new
    amplitude, and carries error * (exp(-t / decay) - exp(-t / ONSET)) on top, so it settles
    to 1 % of the new amplitude after about decay * ln(error / band). The common mode moves by
    bump * (t / rise) * exp(1 - t / rise), whose peak is bump at rise."""

    def __init__(self, time, rising, amplitude, error, decay, bump, rise=100e-9):
        self.time, self.rising, self.amplitude = time, rising, amplitude
        self.error, self.decay, self.bump, self.rise = error, decay, bump, rise

    def settle(self):
        """Last time the error is 1 % of the new amplitude, by bisection after its peak."""
        band = 0.01 * self.amplitude / abs(self.error)
        low, high = 5 * ONSET, 50 * self.decay
        for _ in range(100):
            middle = (low + high) / 2
            if math.exp(-middle / self.decay) - math.exp(-middle / ONSET) > band:
                low = middle
            else:
                high = middle
        return low

    def step(self):
        """Mean of the error over the first period after the edge."""
        return self.error * F0 * sum(sign * time * (1 - math.exp(-1 / (F0 * time)))
                                     for sign, time in ((1, self.decay), (-1, ONSET)))


def simulator_times(edges, stop):
    """Uneven instants as a simulator writes them: steps of 7 and 13 ns, a breakpoint 1 ns
    before each edge and one on it, and after it steps that start at 5 ps and grow by a
    quarter each until they reach 10 ns."""
    time = numpy.cumsum(numpy.tile([7e-9, 13e-9], int(stop / (2 * STEP)) + 1)) - 7e-9
    for edge in edges:
        steps = 5e-12 * 1.25 ** numpy.arange(numpy.ceil(numpy.log(STEP / 5e-12) / numpy.log(1.25)))
        time = numpy.union1d(time, edge.time + numpy.concatenate(([-1e-9, 0], numpy.cumsum(steps))))
    return time[time <= stop]


def record(start_amplitude, edges, stop, offset=3e-3, shelf=None, time=None):
    """Lines of a mode-change record with these edges, glo starting at the level before the first;
    shelf (start, stop, volts) adds a constant to vod over that span; time, the instants, is a
    uniform grid of STEP unless given."""
    if time is None:
        time = numpy.arange(0, stop + STEP / 2, STEP)
    amplitude = numpy.full_like(time, start_amplitude)
    error = numpy.zeros_like(time)
    vocm = numpy.full_like(time, 0.4)
    vglo = numpy.full_like(time, 0.0 if edges[0].rising else LEVEL)
    for edge in edges:
        after = time >= edge.time
        since = time[after] - edge.time
        amplitude[after] = edge.amplitude
        error[after] = edge.error * (numpy.exp(-since / edge.decay) - numpy.exp(-since / ONSET))
        vocm[after] = 0.4 + edge.bump * since / edge.rise * numpy.exp(1 - since / edge.rise)
        # glo moves in 2 ns about the edge
        level = numpy.clip((time - edge.time) / 2e-9 + 0.5, 0, 1)
        vglo = numpy.where(time > edge.time - 1e-9, LEVEL * (level if edge.rising else 1 - level), vglo)
    vod = offset - amplitude * numpy.sin(2 * numpy.pi * F0 * (time - 0.75e-6)) + error
    if shelf:
        vod += numpy.where((time >= shelf[0]) & (time < shelf[1]), shelf[2], 0.0)
    return table(["time", "vod", "vocm", "vglo"], time, vod, vocm, vglo)


# rising first, the falling edge worse: the bench's order
FIRST = (Edge(3.25e-6, True, 0.125, 20e-3, 100e-9, -30e-3),
         Edge(7.25e-6, False, 0.25, -40e-3, 150e-9, 12e-3))
# the same order, the rising edge worse
SECOND = (Edge(3.25e-6, True, 0.125, -40e-3, 250e-9, 8e-3),
          Edge(7.25e-6, False, 0.25, 20e-3, 100e-9, -25e-3))
# falling first, from the low step
THIRD = (Edge(3.25e-6, False, 0.25, 30e-3, 200e-9, -15e-3),
         Edge(7.25e-6, True, 0.125, -10e-3, 50e-9, 20e-3))
# the bench's order, with common-mode spikes about 1 ns wide (half height from 0.09 to
# 1.07 ns after the edge, peak at 0.4 ns): the record must be read at its own instants
SPIKE = (Edge(3.25e-6, True, 0.125, 20e-3, 100e-9, 24e-3, rise=0.4e-9),
         Edge(7.25e-6, False, 0.25, -40e-3, 150e-9, -12e-3, rise=0.4e-9))


def main():
    reference = [f"f0 = {F0:.6e}"]
    good = record(0.25, FIRST, 11.25e-6)
    cases = {
        "modechange_first": (good, reference),
        "modechange_second": (record(0.25, SECOND, 11.25e-6), reference),
        "modechange_third": (record(0.125, THIRD, 11.25e-6), reference),
        "modechange_spike": (record(0.25, SPIKE, 11.25e-6, time=simulator_times(SPIKE, 11.25e-6)),
                             reference),
        # still moving in the steady-state window
        "modechange_slow": (record(0.25, (FIRST[0], Edge(7.25e-6, False, 0.25, -40e-3, 1.5e-6, 12e-3)),
                                   11.25e-6), reference),
        # steady in the window, but 5 mV off until just before the window starts at 9.25 us
        "modechange_late": (record(0.25, FIRST, 11.25e-6, shelf=(8e-6, 9.245e-6, -5e-3)), reference),
        # glo rises and never falls
        "modechange_one_edge": (record(0.25, FIRST[:1], 11.25e-6), reference),
        # three periods after the last edge, two of them the steady-state window
        "modechange_short": (record(0.25, FIRST, 9.5e-6), reference),
        "modechange_garbled": (good[:400] + [good[400].replace("e", "x", 1)] + good[401:], reference),
        "modechange_columns": ([line.rsplit(None, 1)[0] for line in good], reference),
        "modechange_missing": (None, reference),
        "modechange_badref": (good, ["f0 1.000000e+06"]),
    }
    write_cases(cases, "modechange.dat", "modechange_ref.txt")


if __name__ == "__main__":
    main()
