# Tests of the two-tone OIP3 measurement
import math
import pathlib

import pytest

from scripts_run import figures, run_script

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def run(*arguments, folder=None):
    return run_script("oip3.py", *arguments, folder=folder)


def intercept_dbv(tone, other, product):
    """OIP3 in dBV rms from peak amplitudes: the product grows with tone squared times other."""
    return 20 * math.log10(math.sqrt(tone ** 2 * other / product) / math.sqrt(2))


def test_upper_product_worse():
    # tones of 0.25 V peak (-15.05 dBV), 2 f1 - f2 at -80 dBc, 2 f2 - f1 at -70 dBc
    result = figures(run(folder=CASES / "oip3_high_worse"))
    assert result["tone1_dbv"] == pytest.approx(-15.051, abs=0.001)
    assert result["im3_low_dbc"] == pytest.approx(-80, abs=0.01)
    assert result["im3_high_dbc"] == pytest.approx(-70, abs=0.01)
    assert result["oip3_low_dbv"] == pytest.approx(-15.051 + 40, abs=0.01)
    assert result["oip3_high_dbv"] == pytest.approx(-15.051 + 35, abs=0.01)
    assert result["oip3_dbv"] == result["oip3_high_dbv"]


def test_lower_product_worse():
    result = figures(run("--dir", str(CASES / "oip3_low_worse")))
    assert result["oip3_low_dbv"] == pytest.approx(-15.051 + 35, abs=0.01)
    assert result["oip3_high_dbv"] == pytest.approx(-15.051 + 40, abs=0.01)
    assert result["oip3_dbv"] == result["oip3_low_dbv"]


def test_uneven_tones_weight_the_nearer_tone_twice():
    # tone 1 at 0.25 V, tone 2 at 0.125 V, both products at 10 uV
    result = figures(run("--dir", str(CASES / "oip3_uneven")))
    assert result["oip3_low_dbv"] == pytest.approx(intercept_dbv(0.25, 0.125, 1e-5), abs=0.01)
    assert result["oip3_high_dbv"] == pytest.approx(intercept_dbv(0.125, 0.25, 1e-5), abs=0.01)
    assert result["oip3_dbv"] == pytest.approx(intercept_dbv(0.125, 0.25, 1e-5), abs=0.01)


@pytest.mark.parametrize("case, reason", [
    ("oip3_offbin", "makes 6.25 cycles"),
    ("oip3_span", "record spans 4e-06 s, expected 5e-06 s"),
    ("oip3_nonuniform", "step not uniform"),
    ("oip3_largest", "not the two largest"),
    ("oip3_garbled", "oip3_vod.dat:41: not a number"),
    ("oip3_badref", "oip3_ref.txt: holds 'f1 f2'"),
    ("oip3_missing", "oip3_vod.dat: missing file"),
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
