# Tests of the phase-margin readout
import math
import pathlib
import re

import numpy
import pytest

import sys

from scripts_run import figures, run_script

ROOT = pathlib.Path(__file__).resolve().parent.parent
LOOPS = ROOT / "tests" / "cases" / "loop"
sys.path.insert(0, str(ROOT / "scripts"))


def run(*arguments, folder=LOOPS):
    return run_script("phase_margin.py", *arguments, folder=folder)


def two_pole(gain, low, high):
    """Exact margin (deg) and crossover (Hz) of T = gain / ((1 + jf/low)(1 + jf/high))."""
    # solve |T| = 1 as a quadratic in f^2
    a, b, c = 1 / (low * high) ** 2, 1 / low ** 2 + 1 / high ** 2, 1 - gain ** 2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - math.degrees(math.atan(crossover / low) + math.atan(crossover / high)), crossover


FAST = two_pole(1e3, 1e3, 2e6)
SLOW = two_pole(1e3, 1e3, 0.5e6)


def test_two_pole_loop():
    result = run("loop_dm=fast.dat")
    assert figures(result)["loop_dm"] == pytest.approx(FAST[0], abs=0.02)
    crossover = float(re.search(r"crossover (\S+) Hz", result.stdout).group(1))
    assert crossover == pytest.approx(FAST[1], rel=1e-3)


@pytest.mark.parametrize("files", ["fast.dat,slow.dat", "slow.dat,fast.dat"])
def test_worst_of_two_files(files):
    result = run(f"loop_dm={files}", "loop_fast=fast.dat")
    assert figures(result) == pytest.approx({"loop_dm": SLOW[0], "loop_fast": FAST[0]}, abs=0.02)
    assert result.stdout.count("# loop_dm:") == 2


def test_worst_of_two_crossings():
    # resonance at 3 MHz, Q 8, lifts |T| above 1 a second time
    frequency = numpy.logspace(5, 8, 1_000_001)
    loop = 1e3 / ((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / 2e6))
    loop /= 1 - (frequency / 3e6) ** 2 + 1j * frequency / (3e6 * 8)
    phase = numpy.degrees(numpy.unwrap(numpy.angle(loop)))
    falling = numpy.flatnonzero((abs(loop[:-1]) >= 1) & (abs(loop[1:]) < 1))
    assert len(falling) == 2
    worst = min(180 + phase[falling])
    assert figures(run("loop_cm=peaked.dat"))["loop_cm"] == pytest.approx(worst, abs=2)


def wound_loop(turn):
    """|T| = 1e3 / f (crossing at 1 kHz) with a phase of -90 deg that rises by turn deg."""
    frequency = numpy.logspace(0, 5, 2001)
    phase = -90 + turn * numpy.clip(numpy.log10(frequency) - 1, 0, 1)
    return frequency, 1e3 / frequency * numpy.exp(1j * numpy.radians(phase))


@pytest.mark.parametrize("turn, expected", [(0, 90.0), (-120, -30.0), (90, 180.0)])
def test_readable_margins_of_a_rising_or_falling_phase(turn, expected):
    import phase_margin
    result, crossover = phase_margin.margin(*wound_loop(turn))
    assert result == pytest.approx(expected, abs=0.1)
    assert crossover == pytest.approx(1e3, rel=1e-3)


@pytest.mark.parametrize("turn", [360, 100, -300])
def test_a_phase_that_winds_a_turn_fails(turn):
    # margins of 450, 190 and -210 deg read as 90, -170 and 150 only modulo a turn
    import phase_margin
    with pytest.raises(phase_margin.RecordError, match="winds a whole turn"):
        phase_margin.margin(*wound_loop(turn))


def test_positive_feedback_reads_low():
    # phase starts at 180 deg, read as -180
    assert figures(run("loop_dm=positive.dat"))["loop_dm"] == pytest.approx(FAST[0] - 180, abs=0.02)


def test_absolute_path_without_folder():
    result = run(f"loop_dm={LOOPS / 'fast.dat'}", folder=None)
    assert figures(result)["loop_dm"] == pytest.approx(FAST[0], abs=0.02)


@pytest.mark.parametrize("arguments, reason", [
    (["loop_dm=open_end.dat"], "ends before crossover"),
    (["loop_dm=no_gain.dat"], "no loop gain"),
    (["loop_dm=short.dat"], "9 points, at least 10 needed"),
    (["loop_dm=reversed.dat"], "frequency is not positive and increasing"),
    (["loop_dm=columns.dat"], "expected 'frequency t t'"),
    (["loop_dm=fast.dat,missing.dat"], "missing.dat: missing file"),
    (["loop_dm=fast.dat", "loop_dm=slow.dat"], "given twice"),
    (["loop_dm"], "is not FIGURE=FILE"),
    ([], "usage"),
])
def test_refused(arguments, reason):
    result = run(*arguments)
    assert result.returncode != 0
    assert reason in result.stderr
