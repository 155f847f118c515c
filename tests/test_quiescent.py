# Tests of the quiescent-current extraction
import math
import pathlib

import pytest

from scripts_run import figures, run_script

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def run(*arguments, folder=None):
    return run_script("quiescent.py", *arguments, folder=folder)


def settling_mean(final, settle, start, stop):
    """Exact mean of final * (1 - exp(-t / settle)) from start to stop."""
    tail = settle * (math.exp(-start / settle) - math.exp(-stop / settle))
    return final * (1 - tail / (stop - start))


SETTLED = settling_mean(137.5, 15, 90, 100)
TYPICAL = 125.0


def test_settled_step():
    # final 10 % of a 100 us run, tail of the settling still in it
    result = figures(run(folder=CASES / "iq_settled"))
    assert result == pytest.approx({"iq_ua": SETTLED}, abs=1e-3)


def test_window_option():
    result = figures(run("--window", "0.05", folder=CASES / "iq_settled"))
    assert result["iq_ua"] == pytest.approx(settling_mean(137.5, 15, 95, 100), abs=1e-3)


def test_negative_current_kept():
    assert figures(run("--dir", str(CASES / "iq_negative")))["iq_ua"] == pytest.approx(-40, abs=1e-3)


@pytest.mark.parametrize("window", ["0.1", "0.5"])
def test_unsettled_reads_nan(window):
    # ramp, and a window that reaches back into the settling
    folder = "iq_ramp" if window == "0.1" else "iq_settled"
    result = run("--window", window, "--typical", "../iq_typical/iq.dat", folder=CASES / folder)
    assert all(math.isnan(value) for value in figures(result).values())
    assert "# not settled:" in result.stdout


@pytest.mark.parametrize("folder, typical, ratio", [
    ("iq_settled", "iq_typical", SETTLED / TYPICAL),
    ("iq_typical", "iq_settled", TYPICAL / SETTLED),
])
def test_ratio_both_orders(folder, typical, ratio):
    result = figures(run("--dir", str(CASES / folder), "--typical", str(CASES / typical / "iq.dat")))
    assert result["iq_ratio"] == pytest.approx(ratio, rel=1e-5)


@pytest.mark.parametrize("arguments, reason", [
    (["--dir", "tests/cases/iq_garbled"], "iq.dat:31: 1 columns, expected 2"),
    (["--dir", "tests/cases/iq_empty"], "empty record"),
    (["--dir", "tests/cases/iq_nan"], "non-finite number"),
    (["--dir", "tests/cases/loop"], "missing file"),
    (["--dir", "tests/cases/iq_settled", "--typical", "../iq_ramp/iq.dat"], "not settled"),
    (["--dir", "tests/cases/iq_settled", "--typical", "../iq_missing/iq.dat"], "missing file"),
    (["--dir", "tests/cases/iq_settled", "--window", "0"], "not in (0, 1]"),
    ([], "SIGNOFF_DIR is not set"),
])
def test_refused(arguments, reason):
    result = run(*arguments)
    assert result.returncode != 0
    assert reason in result.stderr
    assert all(line.startswith("# ") for line in result.stdout.splitlines())
