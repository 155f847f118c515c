# Tests of the own layout rule check (LU.b and the wide-line spacing)
import contextlib
import importlib.util
import io
import re

import klayout.db as db
import pytest

from scripts_run import ROOT, run_script

# the script in this process, so that the many small cases stay fast
SPEC = importlib.util.spec_from_file_location("layout_rules", ROOT / "scripts" / "layout_rules.py")
layout_rules = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(layout_rules)

ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL = (46, 0)
PWELL_BLOCK = (46, 21)
IND = (27, 0)
METAL1 = (8, 0)
METALS = {2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
ALL_METALS = {1: METAL1, **METALS}
TOPMETAL2 = (134, 0)
RULES = 12

# substrate tie with its Metal1 strap, at the origin of every case
TIE = [(ACTIV, (0, 0, 1, 1)), (PSD, (-0.1, -0.1, 1.1, 1.1)), (METAL1, (0, 0, 1, 1))]
RULE_LINE = re.compile(r"(\S+): (\d+) violations?(?:, worst (.*))?$")


def write_gds(folder, shapes, top="tia_out", base=TIE):
    """GDS of one top cell holding base and the given (layer, box in um) shapes."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, box in base + shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    path = folder / "case.gds"
    layout.write(str(path))
    return path


def parse(code, stdout):
    """Exit code, the violation count and worst case of each rule, and the last line."""
    counts, worst = {}, {}
    lines = stdout.splitlines()
    for line in lines:
        match = RULE_LINE.fullmatch(line)
        if match and match[1] != "FAIL":
            counts[match[1]] = int(match[2])
            worst[match[1]] = match[3]
    return code, counts, worst, lines[-1] if lines else ""


def check(path, top="tia_out"):
    """The script's main on path, in this process."""
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        code = layout_rules.main([str(path), top])
    return parse(code, output.getvalue()) + (output.getvalue(),)


def assert_clean(path):
    code, counts, _, last, output = check(path)
    assert code == 0, output
    assert len(counts) == RULES and not any(counts.values()), output
    assert last == "PASS"


def assert_flags(path, rule, count=1):
    """Worst-case text of the one rule that must fail; every other rule must pass."""
    code, counts, worst, last, output = check(path)
    assert code == 1, output
    assert len(counts) == RULES, output
    assert {name: found for name, found in counts.items() if found} == {rule: count}, output
    assert last == f"FAIL: {count} violation{'s' if count > 1 else ''}"
    return worst[rule]


def figure(text, label):
    """The number after label in a worst-case text."""
    return float(re.search(label + r" ([-\d.]+) um", text)[1])


def location(text):
    x, y = re.search(r"at \(([-\d.]+), ([-\d.]+)\) um", text).groups()
    return float(x), float(y)


def pair(layer, width, space, run, shift=0.0, second_width=None, x=100.0):
    """Two horizontal lines of width (um), space apart, the upper shifted to overlap by run."""
    length = run + shift
    upper = width if second_width is None else second_width
    return [(layer, (x, 0, x + length, width)),
            (layer, (x + shift, width + space, x + shift + length, width + space + upper))]


# LU.b: N+Activ 1 um square or strip, its far edge the given distance from the tie at the origin
def test_n_active_19_um_from_tie_passes(tmp_path):
    assert_clean(write_gds(tmp_path, [(ACTIV, (19, 0, 20, 1))]))


def test_n_active_21_um_from_tie_fails(tmp_path):
    worst = assert_flags(write_gds(tmp_path, [(ACTIV, (21, 0, 22, 1))]), "LU.b")
    assert re.match(r"[\d.]+ um from a substrate tie", worst)
    assert float(worst.split()[0]) == pytest.approx(21.0, abs=0.02)
    assert location(worst)[0] == pytest.approx(22.0, abs=0.05)


def test_n_active_19_9_um_from_tie_passes(tmp_path):
    assert_clean(write_gds(tmp_path, [(ACTIV, (19.4, 0, 20.9, 1))]))


def test_n_active_20_1_um_from_tie_fails(tmp_path):
    worst = assert_flags(write_gds(tmp_path, [(ACTIV, (19.6, 0, 21.1, 1))]), "LU.b")
    assert float(worst.split()[0]) == pytest.approx(20.1, abs=0.02)


def test_diagonal_18_7_um_passes(tmp_path):
    # far corner 13.2 um from the tie corner along both axes
    assert_clean(write_gds(tmp_path, [(ACTIV, (14, 14, 14.2, 14.2))]))


def test_diagonal_21_5_um_fails(tmp_path):
    # 15.2 um along both axes: inside a 20 um square grown on the tie, outside its circle
    worst = assert_flags(write_gds(tmp_path, [(ACTIV, (16, 16, 16.2, 16.2))]), "LU.b")
    assert float(worst.split()[0]) == pytest.approx(15.2 * 2 ** 0.5, abs=0.02)


def test_far_end_of_long_strip_fails(tmp_path):
    # near end 1 um from the tie, far end 39 um
    path = write_gds(tmp_path, [(ACTIV, (2, 0, 40, 1))])
    worst = assert_flags(path, "LU.b")
    assert float(worst.split()[0]) == pytest.approx(39.0, abs=0.02)
    assert "LU.b marker from (21.000, 0.000) um to (40.000, 1.000) um" in check(path)[-1]


@pytest.mark.parametrize("right, left", [(23, 26), (26, 23)])
def test_worst_is_farthest_of_two(tmp_path, right, left):
    shapes = [(ACTIV, (right, 0, right + 1, 1)), (ACTIV, (-left, 0, 1 - left, 1))]
    worst = assert_flags(write_gds(tmp_path, shapes), "LU.b", count=2)
    assert float(worst.split()[0]) == pytest.approx(26.0, abs=0.02)
    assert location(worst)[0] == pytest.approx(27.0 if right == 26 else -26.0, abs=0.05)


def test_n_active_in_nwell_not_counted(tmp_path):
    assert_clean(write_gds(tmp_path, [(ACTIV, (30, 0, 31, 1)), (NWELL, (29, -1, 32, 2))]))


def test_n_active_in_drawn_pwell_inside_nwell_fails(tmp_path):
    shapes = [(ACTIV, (30, 0, 31, 1)), (NWELL, (29, -1, 32, 2)), (PWELL, (29.5, -0.5, 31.5, 1.5))]
    assert_flags(write_gds(tmp_path, shapes), "LU.b")


def test_n_active_under_pwell_block_not_counted(tmp_path):
    shapes = [(ACTIV, (30, 0, 31, 1)), (PWELL_BLOCK, (29, -1, 32, 2))]
    assert_clean(write_gds(tmp_path, shapes))


def test_activ_under_nsd_block_not_counted(tmp_path):
    shapes = [(ACTIV, (30, 0, 31, 1)), (NSD_BLOCK, (29.9, -0.1, 31.1, 1.1))]
    assert_clean(write_gds(tmp_path, shapes))


def test_n_active_without_tie_fails(tmp_path):
    base = [(ACTIV, (0, 0, 1, 1)), (METAL1, (0, 0, 1, 1))]
    worst = assert_flags(write_gds(tmp_path, [], base=base), "LU.b")
    assert worst.startswith("no substrate tie")


def test_p_active_in_nwell_is_no_tie(tmp_path):
    shapes = [(NWELL, (-1, -1, 2, 2)), (ACTIV, (5, 0, 6, 1))]
    worst = assert_flags(write_gds(tmp_path, shapes), "LU.b")
    assert worst.startswith("no substrate tie")


# M1.e: wider than 0.3 um, run above 1 um, space 0.22 um
def test_metal1_wide_at_0_23_passes(tmp_path):
    assert_clean(write_gds(tmp_path, pair(METAL1, 1, 0.23, 2)))


def test_metal1_wide_at_0_21_fails(tmp_path):
    worst = assert_flags(write_gds(tmp_path, pair(METAL1, 1, 0.21, 2)), "M1.e")
    assert figure(worst, "space") == pytest.approx(0.21, abs=1e-6)
    assert location(worst) == pytest.approx((101.0, 1.105), abs=1e-3)


def test_metal1_wide_beside_narrow_at_0_21_fails(tmp_path):
    assert_flags(write_gds(tmp_path, pair(METAL1, 1, 0.21, 2, second_width=0.2)), "M1.e")


def test_metal1_narrow_beside_wide_at_0_21_fails(tmp_path):
    assert_flags(write_gds(tmp_path, pair(METAL1, 0.2, 0.21, 2, second_width=1)), "M1.e")


def test_metal1_0_30_wide_at_0_21_passes(tmp_path):
    # exactly 0.3 um is not wider than 0.3 um
    assert_clean(write_gds(tmp_path, pair(METAL1, 0.3, 0.21, 2)))


def test_metal1_0_31_wide_at_0_21_fails(tmp_path):
    assert_flags(write_gds(tmp_path, pair(METAL1, 0.31, 0.21, 2)), "M1.e")


def test_metal1_wide_at_0_21_run_of_0_9_um_passes(tmp_path):
    assert_clean(write_gds(tmp_path, pair(METAL1, 1, 0.21, 0.9, shift=1.2)))


def test_metal1_wide_at_0_21_run_of_1_um_passes(tmp_path):
    # the rule asks for a run above 1 um
    assert_clean(write_gds(tmp_path, pair(METAL1, 1, 0.21, 1, shift=1)))


def test_metal1_wide_at_0_21_run_of_1_1_um_fails(tmp_path):
    assert_flags(write_gds(tmp_path, pair(METAL1, 1, 0.21, 1.1, shift=1.2)), "M1.e")


def test_metal1_short_wide_bump_passes(tmp_path):
    # a 0.2 um line, wide for 0.5 um only, 0.21 um from a 0.2 um line over 5 um
    shapes = [(METAL1, (100, 0, 105, 0.2)), (METAL1, (102, -0.8, 102.5, 0.2)),
              (METAL1, (100, 0.41, 105, 0.61))]
    assert_clean(write_gds(tmp_path, shapes))


def test_metal1_long_wide_part_fails_along_that_part(tmp_path):
    # the same with the wide part 1.5 um long: the marker covers that part only
    shapes = [(METAL1, (100, 0, 105, 0.2)), (METAL1, (102, -0.8, 103.5, 0.2)),
              (METAL1, (100, 0.41, 105, 0.61))]
    path = write_gds(tmp_path, shapes)
    assert_flags(path, "M1.e")
    assert "M1.e marker from (102.000, 0.200) um to (103.500, 0.410) um" in check(path)[-1]


def test_metal1_notch_of_wide_arms_fails(tmp_path):
    # one U-shaped polygon whose 1 um arms stand 0.21 um apart over 3 um
    shapes = [(METAL1, (100, 0, 101, 3)), (METAL1, (101.21, 0, 102.21, 3)),
              (METAL1, (100, -1, 102.21, 0))]
    assert_flags(write_gds(tmp_path, shapes), "M1.e")


@pytest.mark.parametrize("first, second", [(0.21, 0.19), (0.19, 0.21)])
def test_metal1_worst_is_smallest_of_two(tmp_path, first, second):
    shapes = pair(METAL1, 1, first, 2, x=100) + pair(METAL1, 1, second, 2, x=200)
    worst = assert_flags(write_gds(tmp_path, shapes), "M1.e", count=2)
    assert figure(worst, "space") == pytest.approx(0.19, abs=1e-6)
    assert location(worst)[0] == pytest.approx(101.0 if first == 0.19 else 201.0, abs=1e-3)


# Mn.e: wider than 0.39 um, run above 1 um, space 0.24 um
@pytest.mark.parametrize("number", METALS)
def test_metaln_wide_at_0_25_passes(tmp_path, number):
    assert_clean(write_gds(tmp_path, pair(METALS[number], 1, 0.25, 2)))


@pytest.mark.parametrize("number", METALS)
def test_metaln_wide_at_0_23_fails(tmp_path, number):
    worst = assert_flags(write_gds(tmp_path, pair(METALS[number], 1, 0.23, 2)), f"M{number}.e")
    assert figure(worst, "space") == pytest.approx(0.23, abs=1e-6)


@pytest.mark.parametrize("number", METALS)
def test_metaln_wide_at_0_23_run_of_0_9_um_passes(tmp_path, number):
    assert_clean(write_gds(tmp_path, pair(METALS[number], 1, 0.23, 0.9, shift=1.2)))


@pytest.mark.parametrize("number", METALS)
def test_metaln_wide_at_0_23_run_of_1_1_um_fails(tmp_path, number):
    assert_flags(write_gds(tmp_path, pair(METALS[number], 1, 0.23, 1.1, shift=1.2)), f"M{number}.e")


@pytest.mark.parametrize("number", METALS)
def test_metaln_0_39_wide_at_0_23_passes(tmp_path, number):
    # exactly 0.39 um is not wider than 0.39 um
    assert_clean(write_gds(tmp_path, pair(METALS[number], 0.39, 0.23, 2)))


@pytest.mark.parametrize("number", METALS)
def test_metaln_0_40_wide_at_0_23_fails(tmp_path, number):
    assert_flags(write_gds(tmp_path, pair(METALS[number], 0.40, 0.23, 2)), f"M{number}.e")


# M1.f and Mn.f: wider than 10 um, run above 10 um, space 0.6 um
@pytest.mark.parametrize("number", ALL_METALS)
def test_very_wide_at_0_61_passes(tmp_path, number):
    assert_clean(write_gds(tmp_path, pair(ALL_METALS[number], 11, 0.61, 11)))


@pytest.mark.parametrize("number", ALL_METALS)
def test_very_wide_at_0_59_fails(tmp_path, number):
    path = write_gds(tmp_path, pair(ALL_METALS[number], 11, 0.59, 11))
    worst = assert_flags(path, f"M{number}.f")
    assert figure(worst, "space") == pytest.approx(0.59, abs=1e-6)


@pytest.mark.parametrize("number", ALL_METALS)
def test_10_um_wide_at_0_59_passes(tmp_path, number):
    assert_clean(write_gds(tmp_path, pair(ALL_METALS[number], 10, 0.59, 11)))


@pytest.mark.parametrize("number", ALL_METALS)
def test_10_1_um_wide_at_0_59_fails(tmp_path, number):
    assert_flags(write_gds(tmp_path, pair(ALL_METALS[number], 10.1, 0.59, 11)), f"M{number}.f")


@pytest.mark.parametrize("number", ALL_METALS)
def test_very_wide_at_0_59_run_of_10_um_passes(tmp_path, number):
    assert_clean(write_gds(tmp_path, pair(ALL_METALS[number], 11, 0.59, 10, shift=2)))


@pytest.mark.parametrize("number", ALL_METALS)
def test_very_wide_at_0_59_run_of_10_1_um_fails(tmp_path, number):
    path = write_gds(tmp_path, pair(ALL_METALS[number], 11, 0.59, 10.1, shift=2))
    assert_flags(path, f"M{number}.f")


def test_narrow_line_between_shields_the_far_line(tmp_path):
    # 11 um line, a 0.16 um line 0.18 um above it and an 11 um line 0.18 um above that:
    # the markers end at the narrow line, not across it to the far line 0.52 um away
    shapes = [(METAL1, (100, 0, 111, 11)), (METAL1, (100, 11.18, 111, 11.34)),
              (METAL1, (100, 11.52, 111, 22.52))]
    code, counts, worst, _, output = check(write_gds(tmp_path, shapes))
    assert code == 1 and counts["M1.f"] == 2 and counts["M1.e"] == 2, output
    assert figure(worst["M1.f"], "space") == pytest.approx(0.18, abs=1e-6)
    assert "M1.f marker from (100.000, 11.000) um to (111.000, 11.180) um" in output
    assert "M1.f marker from (100.000, 11.340) um to (111.000, 11.520) um" in output


# TM2.bR: wider than 5 um, run above 50 um, space 5 um, not within IND
def test_topmetal2_at_5_1_passes(tmp_path):
    assert_clean(write_gds(tmp_path, pair(TOPMETAL2, 6, 5.1, 60)))


def test_topmetal2_at_4_9_fails(tmp_path):
    worst = assert_flags(write_gds(tmp_path, pair(TOPMETAL2, 6, 4.9, 60)), "TM2.bR")
    assert figure(worst, "space") == pytest.approx(4.9, abs=1e-6)


def test_topmetal2_5_um_wide_at_4_9_passes(tmp_path):
    assert_clean(write_gds(tmp_path, pair(TOPMETAL2, 5, 4.9, 60)))


def test_topmetal2_5_1_um_wide_at_4_9_fails(tmp_path):
    assert_flags(write_gds(tmp_path, pair(TOPMETAL2, 5.1, 4.9, 60)), "TM2.bR")


def test_topmetal2_at_4_9_run_of_50_um_passes(tmp_path):
    assert_clean(write_gds(tmp_path, pair(TOPMETAL2, 6, 4.9, 50, shift=5)))


def test_topmetal2_at_4_9_run_of_50_2_um_fails(tmp_path):
    assert_flags(write_gds(tmp_path, pair(TOPMETAL2, 6, 4.9, 50.2, shift=5)), "TM2.bR")


def test_topmetal2_at_4_9_within_ind_passes(tmp_path):
    shapes = pair(TOPMETAL2, 6, 4.9, 60) + [(IND, (90, -10, 170, 30))]
    assert_clean(write_gds(tmp_path, shapes))


# hierarchy
def test_lines_in_instances_fail(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("tia_out")
    line = layout.create_cell("line")
    line.shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 2, 1))
    for layer, box in TIE:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    for offset in (0, 1.21):
        top.insert(db.DCellInstArray(line.cell_index(), db.DTrans(db.DVector(100, offset))))
    layout.write(str(tmp_path / "instances.gds"))
    assert_flags(tmp_path / "instances.gds", "M1.e")


# a second drawn block: only the named top cell is judged
def two_blocks(folder, bad):
    """GDS of two top cells, tia_out and tia_fb, each with its tie; the cell named bad holds
    a Metal1 pair 0.21 um apart, the other the same pair at 0.23 um."""
    layout = db.Layout()
    layout.dbu = 0.001
    for name in ("tia_out", "tia_fb"):
        cell = layout.create_cell(name)
        space = 0.21 if name == bad else 0.23
        for layer, box in TIE + pair(METAL1, 1, space, 2):
            cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    path = folder / "two.gds"
    layout.write(str(path))
    return path


@pytest.mark.parametrize("bad, good", [("tia_out", "tia_fb"), ("tia_fb", "tia_out")])
def test_second_cell_judged_alone(tmp_path, bad, good):
    path = two_blocks(tmp_path, bad)
    code, counts, worst, last, output = check(path, bad)
    assert code == 1 and counts["M1.e"] == 1 and last == "FAIL: 1 violation", output
    assert f"top cell {bad}" in output
    assert figure(worst["M1.e"], "space") == pytest.approx(0.21, abs=1e-6)
    code, counts, _, last, output = check(path, good)
    assert code == 0 and not any(counts.values()) and last == "PASS", output
    assert f"top cell {good}" in output


# the command line, as the Makefile calls it
def test_command_line_passes(tmp_path):
    path = write_gds(tmp_path, pair(METAL1, 1, 0.23, 2))
    result = run_script("layout_rules.py", str(path), "tia_out")
    code, counts, _, last = parse(result.returncode, result.stdout)
    assert code == 0 and len(counts) == RULES and last == "PASS", result.stdout + result.stderr


def test_command_line_fails(tmp_path):
    path = write_gds(tmp_path, pair(METAL1, 1, 0.21, 2))
    result = run_script("layout_rules.py", str(path), "tia_out")
    code, counts, _, last = parse(result.returncode, result.stdout)
    assert code == 1 and counts["M1.e"] == 1 and last == "FAIL: 1 violation", result.stdout


# unusable input
def assert_refused(path, message, top="tia_out"):
    result = run_script("layout_rules.py", str(path), top)
    code, counts, _, last = parse(result.returncode, result.stdout)
    assert code == 2 and not counts and last == "FAIL: layout not checked", result.stdout
    assert message in result.stderr


def test_missing_file_fails(tmp_path):
    assert_refused(tmp_path / "absent.gds", "no GDS file")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("this is not a GDS stream\n")
    assert_refused(path, "not a GDS stream")


def test_zero_byte_file_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    assert_refused(path, "not a GDS stream")


def test_truncated_file_fails(tmp_path):
    path = write_gds(tmp_path, [])
    path.write_bytes(path.read_bytes()[:40])
    assert_refused(path, "cannot read")


def test_wrong_top_cell_fails(tmp_path):
    assert_refused(write_gds(tmp_path, []), "no cell tia_in", top="tia_in")


def test_empty_cell_fails(tmp_path):
    assert_refused(write_gds(tmp_path, [], base=[]), "is empty")


def test_no_activ_fails(tmp_path):
    assert_refused(write_gds(tmp_path, pair(METAL1, 1, 0.3, 2), base=[]), "no Activ")


def test_no_metal_fails(tmp_path):
    assert_refused(write_gds(tmp_path, [], base=TIE[:2]), "no metal")
