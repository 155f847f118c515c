# Tests of the sweep script's reading, decks and tables
import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import model_bench  # noqa: E402
import sweeps  # noqa: E402
from records import RecordError  # noqa: E402

OSDI = pathlib.Path("/build/model/tia.osdi")


def test_thd_of_known_records():
    # h2 at -40 dBc and h3 at -50 dBc on a 0.2 V peak fundamental at vref 0.2 V
    figures = sweeps.read_thd(CASES / "thd_distorted")
    assert figures["thd_db"] == pytest.approx(10 * math.log10(1e-4 + 1e-5), abs=0.01)
    assert figures["h3_db"] == pytest.approx(-50, abs=0.01)
    assert figures["vpp"] == pytest.approx(0.4, rel=1e-5)
    # fundamental 1.5 % above vref: 2 x 0.2 V x 1.015
    figures = sweeps.read_thd(CASES / "thd_gain")
    assert figures["vpp"] == pytest.approx(0.406, rel=1e-5)
    assert figures["thd_db"] == pytest.approx(-40, abs=0.01)


@pytest.mark.parametrize("case, reason", [
    ("thd_missing", "thd_vod.dat: missing file"),
    ("thd_garbled", "thd_vod.dat:51: not a number"),
    ("thd_badref", "thd_ref.txt:3: not a 'name = number' line"),
    ("no_such_run", "missing file"),
])
def test_thd_refused(case, reason):
    with pytest.raises(RecordError, match=reason):
        sweeps.read_thd(CASES / case)


def test_zt_of_a_single_pole():
    # -2000 ohm over 1 + jf/20 MHz; the bandwidth is the one the deck printed, in MHz
    frequency, zt, figures = sweeps.read_zt(CASES / "sweeps_zt")
    assert len(frequency) == 241 and zt[0].real < 0
    assert figures["zt100k"] == pytest.approx(2000 / math.sqrt(1 + 0.005 ** 2), rel=1e-5)
    assert figures["zt10m"] == pytest.approx(2000 / math.sqrt(1.25), rel=1e-4)
    assert figures["bw"] == pytest.approx(19.97e6, rel=1e-9)


@pytest.mark.parametrize("case, reason", [
    ("sweeps_zt_nofigures", "ac_figures.txt: missing file"),
    ("sweeps_zt_badfigures", "holds"),
    ("sweeps_zt_short", "outside"),
    ("sweeps_zt_garbled", "ac_zt.dat:61: not a number"),
    ("sweeps_zt_columns", "columns"),
    ("no_such_run", "missing file"),
])
def test_zt_refused(case, reason):
    with pytest.raises(RecordError, match=reason):
        sweeps.read_zt(CASES / case)


def test_thd_deck_drives_for_the_amplitude():
    # the bench's amplitude parameter, which it turns into its drive
    body = sweeps.thd_body(OSDI, 1.4)
    assert ".param vpp=1.4\n" in body and ".param vpp=1.0" not in body
    assert model_bench.MODEL_INSTANCE in body and model_bench.TRANSISTOR_INSTANCE not in body
    assert body.index(".control\npre_osdi /build/model/tia.osdi") < body.index("tran ")


def test_ac_deck_from_1k():
    body = sweeps.ac_body(OSDI)
    assert "ac dec 40 1k 1g" in body and "10k 1g" not in body
    assert "print rf_ohm zt_db zt_err_pct bw_mhz zin_ohm > ac_figures.txt" in body
    assert model_bench.MODEL_INSTANCE in body and model_bench.TRANSISTOR_INSTANCE not in body


def test_replace_once_refuses_a_missing_or_repeated_text():
    with pytest.raises(sweeps.DeckError, match="0 times"):
        sweeps.replace_once("a b", "c", "d", "deck")
    with pytest.raises(sweeps.DeckError, match="2 times"):
        sweeps.replace_once("a a", "a", "d", "deck")


def thd_results(values):
    return {key: {"thd_db": value, "vpp": key[1]} for key, value in values.items()}


def test_thd_table_and_misses():
    thd = thd_results({("tt", 0.1): -126.14, ("tt", 1.0): -65.21, ("ss_hot", 1.0): -49.96})
    lines = sweeps.thd_table(thd, corners=("tt", "ss_hot"), amplitudes=(0.1, 1.0))
    assert lines == ["| corner | 0.1 Vpp | 1.0 Vpp |", "|---|---|---|",
                     "| tt | -126.1 | -65.2 |", "| ss_hot | failed | -50.0 |"]
    # -49.96 dB misses -50 dB; a corner without its run is listed too
    found = sweeps.misses(thd, corners=("tt", "ss_hot", "ff_hot"))
    assert len(found) == 2
    assert found[0].startswith("ss_hot: THD -50.0 dB")
    assert found[1].startswith("ff_hot: no THD")
    assert sweeps.misses(thd_results({("tt", 1.0): -50.0}), corners=("tt",)) == []


def test_zt_table():
    zt = {"tt": (None, None, {"zt100k": 1993.77, "zt10m": 1843.04, "bw": 22.0226e6})}
    lines = sweeps.zt_table(zt, corners=("tt", "ff_cold"))
    assert lines[2:] == ["| tt | 1993.8 | 1843.0 | 22.02 |", "| ff_cold | failed | failed | failed |"]


DIVIDER = "v1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nwrdata b.dat v(b)\n.endc"


def test_run_of_a_deck(tmp_path):
    assert sweeps.run((tmp_path / "good", "divider", "", [], DIVIDER, "b.dat")) is None
    assert (tmp_path / "good/b.dat").is_file() and (tmp_path / "good/.spiceinit").is_file()


@pytest.mark.parametrize("body, record, reason", [
    (DIVIDER, "c.dat", "c.dat"),
    (DIVIDER.replace("r2 b 0 1k", "r2 b 0 1k\n.include no_such_file.spice"), "b.dat",
     "Could not find include file no_such_file.spice"),
])
def test_run_refused(tmp_path, body, record, reason):
    error = sweeps.run((tmp_path / "bad", "divider", "", [], body, record))
    assert error and reason in error


def test_report_names_the_view_of_the_fit():
    text = sweeps.report({}, {}, [], pathlib.Path("fit"), "2026-12-26", "tia_out, tia_fb, tia_inp extracted")
    assert "block simulations (tia_out, tia_fb, tia_inp extracted,\nthe other blocks" in text
