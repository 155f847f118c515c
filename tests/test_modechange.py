# Tests of the mode-change measurement
import pathlib
import sys

import pytest

from scripts_run import figures, run_script

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(CASES))

import make_modechange  # noqa: E402


def run(case):
    return run_script("modechange.py", "--dir", str(CASES / case))


def expected(edges):
    """Figures by direction of a generated record, in us and mV."""
    found = {}
    for edge in edges:
        direction = "to_low" if edge.rising else "to_high"
        found[f"settle_{direction}_us"] = 1e6 * edge.settle()
        found[f"glitch_dm_{direction}_mv"] = 1e3 * edge.step()
        found[f"glitch_cm_{direction}_mv"] = 1e3 * edge.bump
    return found


@pytest.mark.parametrize("case, edges", [
    ("modechange_first", make_modechange.FIRST),
    ("modechange_second", make_modechange.SECOND),
    ("modechange_third", make_modechange.THIRD),
    ("modechange_spike", make_modechange.SPIKE),
])
def test_known_edges(case, edges):
    # each direction within 2 % of its settling time, DC step and common-mode peak
    result = figures(run(case))
    for name, value in expected(edges).items():
        print(f"{case}: {name} {result[name]:.4g}, expected {value:.4g}")
        assert result[name] == pytest.approx(value, rel=0.02), name


@pytest.mark.parametrize("case, settle, dm, cm", [
    # the falling edge settles later and steps further, the rising one moves the common mode more
    ("modechange_first", "to_high", "to_high", "to_low"),
    # the rising edge is the worse in settling and DC step, the falling one in common mode
    ("modechange_second", "to_low", "to_low", "to_high"),
    # from the low step: the falling edge comes first and is the worse in all but common mode
    ("modechange_third", "to_high", "to_high", "to_low"),
    # uneven instants: as the first, with the common mode in spikes about 1 ns wide
    ("modechange_spike", "to_high", "to_high", "to_low"),
])
def test_worst_of_both_directions(case, settle, dm, cm):
    result = figures(run(case))
    assert result["settle_us"] == result[f"settle_{settle}_us"]
    assert result["glitch_dm_mv"] == result[f"glitch_dm_{dm}_mv"]
    assert result["glitch_cm_mv"] == result[f"glitch_cm_{cm}_mv"]


def test_signs_kept():
    # a negative error after the falling edge steps down; the rising edge pulls the common mode down
    result = figures(run("modechange_first"))
    assert result["glitch_dm_mv"] < 0 < result["glitch_dm_to_low_mv"]
    assert result["glitch_cm_mv"] == pytest.approx(-30, rel=0.02)
    assert result["glitch_cm_to_high_mv"] == pytest.approx(12, rel=0.02)


def test_narrow_spike():
    # a common-mode spike about 1 ns wide, at instants 5 ps apart at the edge and 7 to 13 ns
    # apart elsewhere, as a simulator writes them: its height, with its sign, in each direction
    result = figures(run("modechange_spike"))
    assert result["glitch_cm_mv"] == pytest.approx(24, rel=0.02)
    assert result["glitch_cm_to_low_mv"] == pytest.approx(24, rel=0.02)
    assert result["glitch_cm_to_high_mv"] == pytest.approx(-12, rel=0.02)


@pytest.mark.parametrize("case, reason", [
    ("modechange_slow", "mV from a steady tone in its last 2 periods"),
    ("modechange_late", "still outside 1 % of its steady state 2 us after the edge"),
    ("modechange_one_edge", "not both directions"),
    ("modechange_short", "less than 3 periods"),
    ("modechange_garbled", "modechange.dat:401: not a number"),
    ("modechange_columns", "columns 'time vod vocm', expected 'time vod vocm vglo'"),
    ("modechange_missing", "modechange.dat: missing file"),
    ("modechange_badref", "modechange_ref.txt:1: not a 'name = number' line"),
    ("no_such_run", "missing file"),
])
def test_refused(case, reason):
    result = run(case)
    assert result.returncode != 0
    assert reason in result.stderr
    assert all(line.startswith("# ") for line in result.stdout.splitlines())


def test_no_folder():
    result = run_script("modechange.py")
    assert result.returncode != 0 and "SIGNOFF_DIR is not set" in result.stderr
