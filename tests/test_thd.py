# Tests of the THD measurement
import math
import pathlib

import pytest

from scripts_run import figures, run_script

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def run(*arguments, folder=None):
    return run_script("thd.py", *arguments, folder=folder)


def test_distorted_sine():
    # h2 at -40 dBc and h3 at -50 dBc count, h11 at -30 dBc does not
    result = figures(run(folder=CASES / "thd_distorted"))
    assert result["thd_db"] == pytest.approx(10 * math.log10(1e-4 + 1e-5), abs=0.01)
    assert result["h2_db"] == pytest.approx(-40, abs=0.01)
    assert result["h3_db"] == pytest.approx(-50, abs=0.01)
    assert result["gain_err_pct"] == pytest.approx(0, abs=1e-4)


def test_pure_sine():
    result = figures(run("--dir", str(CASES / "thd_pure")))
    assert result["thd_db"] < -150
    assert result["gain_err_pct"] == pytest.approx(0, abs=1e-4)


def test_gain_error_and_tenth_harmonic():
    # fundamental 1.5 % above vref, h10 at -40 dBc
    result = figures(run("--dir", str(CASES / "thd_gain")))
    assert result["gain_err_pct"] == pytest.approx(1.5, abs=1e-4)
    assert result["thd_db"] == pytest.approx(-40, abs=0.01)
    assert result["h2_db"] < -150


@pytest.mark.parametrize("case, reason", [
    ("thd_fraction", "not a whole number"),
    ("thd_span", "spans 3 periods of f0, expected 2"),
    ("thd_nonuniform", "step not uniform"),
    ("thd_largest", "not the largest"),
    ("thd_garbled", "thd_vod.dat:51: not a number"),
    ("thd_badref", "thd_ref.txt:3: not a 'name = number' line"),
    ("thd_missing", "thd_vod.dat: missing file"),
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
