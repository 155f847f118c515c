# Tests of the overload recovery measurement
import math
import pathlib

import pytest

from scripts_run import figures, run_script

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
# records at 10 ns steps: the figure is the first sample back in the band
STEP_NS = 10


def run(*arguments, folder=None):
    return run_script("recovery.py", *arguments, folder=folder)


def settling_ns(tau_ns, start):
    """Time for start volts (from the final value) to decay into the 10 mV band."""
    return tau_ns * math.log(abs(start) / 0.01)


def test_high_side_slower():
    # driven to -0.9 V and +0.9 V, final 2 mV; 40 ns after the low overload, 80 ns after the high
    result = figures(run(folder=CASES / "recovery_slow_high"))
    assert result["recovery_low_ns"] == pytest.approx(settling_ns(40, -0.902), abs=STEP_NS)
    assert result["recovery_high_ns"] == pytest.approx(settling_ns(80, 0.898), abs=STEP_NS)
    assert result["recovery_ns"] == result["recovery_high_ns"]


def test_low_side_slower():
    result = figures(run("--dir", str(CASES / "recovery_slow_low")))
    assert result["recovery_low_ns"] == pytest.approx(settling_ns(80, -0.902), abs=STEP_NS)
    assert result["recovery_high_ns"] == pytest.approx(settling_ns(40, 0.898), abs=STEP_NS)
    assert result["recovery_ns"] == result["recovery_low_ns"]


@pytest.mark.parametrize("case, reason", [
    ("recovery_swapped_sign", "not beyond -0.5 V: no overload on that side"),
    ("recovery_onset", "not beyond -0.5 V: no overload on that side"),
    ("recovery_unsettled", "output not settled within 0.01 V"),
    ("recovery_short", "does not hold the window"),
    ("recovery_garbled", "recovery_vod.dat:101: 1 columns, expected 2"),
    ("recovery_badref", "recovery_ref.txt:5: not a 'name = number' line"),
    ("recovery_missing", "recovery_vod.dat: missing file"),
    ("no_such_run", "missing file"),
])
def test_refused(case, reason):
    result = run("--dir", str(CASES / case))
    assert result.returncode != 0
    assert reason in result.stderr
    assert all(line.startswith("# ") for line in result.stdout.splitlines())


def test_no_folder():
    result = run()
    assert result.returncode != 0 and "SIGNOFF_DIR is not set" in result.stderr
