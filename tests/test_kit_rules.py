# ============================================================================
# test_kit_rules.py  --  known answers of the kit rule measurements
# ============================================================================

import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "kit_rules.py"

# Layers
ACTIV     = (1, 0)
PSD       = (14, 0)
NWELL     = (31, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
METAL3    = (30, 0)
TOPMETAL2 = (134, 0)
OTHER     = (63, 0)


def draw(path, shapes, tops=("core",)):
    layout = db.Layout()
    layout.dbu = 0.001
    cells = [layout.create_cell(name) for name in tops]
    for layer, outline in shapes:
        if isinstance(outline[0], tuple):
            shape = db.DPolygon([db.DPoint(x, y) for x, y in outline])
        else:
            shape = db.DBox(*outline)
        cells[0].shapes(layout.layer(*layer)).insert(shape)
    layout.write(str(path))
    return str(path)


def tie(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1, y1, x2, y2))]


def nplus(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2))]


def run(*arguments):
    result = subprocess.run([sys.executable, str(SCRIPT), *arguments],
                            capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition("=")
        if equals and line[:1].isalpha():
            figures[name.strip()] = value.split()[0]
    return result.returncode, figures, result.stdout


def check(tmp_path, shapes, name="case.gds"):
    return run(draw(tmp_path / name, shapes))


# LU.b

def test_lu_b_15um_passes(tmp_path):
    status, figures, _ = check(tmp_path, tie(0, 0, 2, 2) + nplus(17, 0, 19, 2))
    assert status == 0
    assert float(figures["lu_b_worst_um"]) == pytest.approx(17.0, abs=0.005)
    assert figures["lu_b_violations"] == "0"


def test_lu_b_25um_fails(tmp_path):
    status, figures, out = check(tmp_path, tie(0, 0, 2, 2) + nplus(27, 0, 29, 2))
    assert status == 1
    assert float(figures["lu_b_worst_um"]) == pytest.approx(27.0, abs=0.005)
    assert figures["lu_b_violations"] == "1"
    assert "(27.000, 0.000)-(29.000, 2.000)" in out


def test_lu_b_large_area_judged_at_far_corner(tmp_path):
    # Near edge 2 um from the tie, far corner out of reach
    status, figures, out = check(tmp_path, tie(0, 0, 2, 2) + nplus(4, 0, 34, 30))
    assert status == 1
    assert float(figures["lu_b_worst_um"]) == pytest.approx(math.hypot(32, 28), abs=0.005)
    assert figures["lu_b_violations"] == "1"


def test_lu_b_long_area_between_two_ties_passes(tmp_path):
    status, figures, _ = check(tmp_path, tie(-2, 0, 0, 10) + nplus(0, 0, 38, 10) + tie(38, 0, 40, 10))
    assert status == 0
    assert float(figures["lu_b_worst_um"]) == pytest.approx(19.0, abs=0.005)


def test_lu_b_l_shape_judged_on_its_area_not_its_box(tmp_path):
    # The empty corner of the box at (21, 21) is 26.9 um from the tie
    outline = [(3, 0), (21, 0), (21, 2), (5, 2), (5, 21), (3, 21)]
    status, figures, _ = check(tmp_path, tie(0, 0, 2, 2) + [(ACTIV, outline)])
    assert status == 0
    assert float(figures["lu_b_worst_um"]) == pytest.approx(math.hypot(3, 19), abs=0.005)


def test_lu_b_worst_same_in_both_orders(tmp_path):
    near = nplus(27, 0, 29, 2)
    far = nplus(0, 32, 2, 34)
    for order, areas in (("a", near + far), ("b", far + near)):
        status, figures, _ = check(tmp_path, tie(0, 0, 2, 2) + areas, f"{order}.gds")
        assert status == 1
        assert float(figures["lu_b_worst_um"]) == pytest.approx(32.0, abs=0.005)
        assert figures["lu_b_violations"] == "2"


def test_lu_b_ignores_n_plus_in_nwell(tmp_path):
    status, figures, _ = check(tmp_path, tie(0, 0, 2, 2) + nplus(60, 0, 62, 2) + [(NWELL, (58, -2, 64, 4))])
    assert status == 0
    assert figures["lu_b_worst_um"] == "none"


def test_lu_b_p_plus_in_nwell_is_no_tie(tmp_path):
    shapes = tie(0, 0, 2, 2) + [(NWELL, (-2, -2, 4, 4))] + nplus(7, 0, 9, 2)
    status, figures, _ = check(tmp_path, shapes)
    assert status == 1
    assert figures["lu_b_worst_um"] == "inf"
    assert figures["lu_b_violations"] == "1"


# Wide-metal spacing on Metal1

def metal_pair(layer, wide, narrow, space, run_length):
    return [(layer, (0, 0, 5, wide)), (layer, (0, wide + space, run_length, wide + space + narrow))]


def test_metal1_space_fails_over_long_run(tmp_path):
    status, figures, out = check(tmp_path, metal_pair(METAL1, 0.5, 0.2, 0.2, 1.1))
    assert status == 1
    assert float(figures["wide_space_metal1_worst_um"]) == pytest.approx(0.2, abs=0.0005)
    assert figures["wide_space_metal1_violations"] == "1"
    assert "M1.e space 0.200 um" in out


def test_metal1_space_passes(tmp_path):
    status, figures, _ = check(tmp_path, metal_pair(METAL1, 0.5, 0.2, 0.25, 1.1))
    assert status == 0
    assert float(figures["wide_space_metal1_worst_um"]) == pytest.approx(0.25, abs=0.0005)


def test_metal1_short_run_not_covered(tmp_path):
    status, figures, _ = check(tmp_path, metal_pair(METAL1, 0.5, 0.2, 0.2, 0.9))
    assert status == 0
    assert figures["wide_space_metal1_worst_um"] == "none"
    assert figures["wide_space_metal1_violations"] == "0"


def test_metal1_narrow_lines_not_covered(tmp_path):
    status, figures, out = check(tmp_path, metal_pair(METAL1, 0.3, 0.3, 0.2, 5))
    assert status == 0
    assert figures["wide_space_metal1_worst_um"] == "none"
    assert "no line wider than 0.3 um" in out


def test_metal1_two_wide_lines_fail_once(tmp_path):
    status, figures, _ = check(tmp_path, metal_pair(METAL1, 0.5, 0.5, 0.2, 5))
    assert status == 1
    assert float(figures["wide_space_metal1_worst_um"]) == pytest.approx(0.2, abs=0.0005)
    assert figures["wide_space_metal1_violations"] == "1"


def test_metal1_worst_same_in_both_orders(tmp_path):
    upper = [(METAL1, (0, 0.7, 2, 0.9))]       # space 0.2
    lower = [(METAL1, (0, -0.39, 2, -0.19))]   # space 0.19
    for order, lines in (("a", upper + lower), ("b", lower + upper)):
        status, figures, _ = check(tmp_path, [(METAL1, (0, 0, 5, 0.5))] + lines, f"{order}.gds")
        assert status == 1
        assert float(figures["wide_space_metal1_worst_um"]) == pytest.approx(0.19, abs=0.0005)
        assert figures["wide_space_metal1_violations"] == "2"


# Wide-metal spacing on Metal3

def test_metal3_space_fails(tmp_path):
    status, figures, _ = check(tmp_path, metal_pair(METAL3, 0.4, 0.2, 0.23, 1.1))
    assert status == 1
    assert float(figures["wide_space_metal3_worst_um"]) == pytest.approx(0.23, abs=0.0005)
    assert figures["wide_space_metal3_violations"] == "1"
    assert figures["wide_space_metal1_worst_um"] == "none"


def test_metal3_space_passes(tmp_path):
    status, figures, _ = check(tmp_path, metal_pair(METAL3, 0.4, 0.2, 0.25, 1.1))
    assert status == 0
    assert float(figures["wide_space_metal3_worst_um"]) == pytest.approx(0.25, abs=0.0005)


def test_metal3_short_run_and_narrow_line_not_covered(tmp_path):
    status, figures, _ = check(tmp_path, metal_pair(METAL3, 0.4, 0.2, 0.23, 0.9))
    assert status == 0
    assert figures["wide_space_metal3_worst_um"] == "none"
    status, figures, _ = check(tmp_path, metal_pair(METAL3, 0.39, 0.2, 0.23, 5), "narrow.gds")
    assert status == 0
    assert figures["wide_space_metal3_worst_um"] == "none"


# Lines wider than 10 um

def wide_pair(layer, width, space, run_length):
    return [(layer, (0, 0, run_length, width)), (layer, (0, width + space, run_length, 2 * width + space))]


def test_metal2_wide10_space_fails(tmp_path):
    status, figures, out = check(tmp_path, wide_pair(METAL2, 12, 0.5, 12))
    assert status == 1
    assert float(figures["wide10_space_metal2_worst_um"]) == pytest.approx(0.5, abs=0.0005)
    assert figures["wide10_space_metal2_violations"] == "1"
    assert figures["wide_space_metal2_violations"] == "0"
    assert "M2.f space 0.500 um" in out


def test_metal2_wide10_space_passes(tmp_path):
    status, figures, _ = check(tmp_path, wide_pair(METAL2, 12, 0.7, 12))
    assert status == 0
    assert float(figures["wide10_space_metal2_worst_um"]) == pytest.approx(0.7, abs=0.0005)


def test_metal2_wide10_short_run_not_covered(tmp_path):
    status, figures, _ = check(tmp_path, wide_pair(METAL2, 12, 0.5, 9.9))
    assert status == 0
    assert figures["wide10_space_metal2_worst_um"] == "none"


# TopMetal2

def test_topmetal2_space_fails(tmp_path):
    status, figures, _ = check(tmp_path, wide_pair(TOPMETAL2, 6, 4, 60))
    assert status == 1
    assert float(figures["wide_space_topmetal2_worst_um"]) == pytest.approx(4.0, abs=0.0005)
    assert figures["wide_space_topmetal2_violations"] == "1"


def test_topmetal2_space_passes(tmp_path):
    status, figures, _ = check(tmp_path, wide_pair(TOPMETAL2, 6, 6, 60))
    assert status == 0
    assert float(figures["wide_space_topmetal2_worst_um"]) == pytest.approx(6.0, abs=0.0005)


def test_topmetal2_5um_line_not_covered(tmp_path):
    status, figures, _ = check(tmp_path, wide_pair(TOPMETAL2, 5, 4, 60))
    assert status == 0
    assert figures["wide_space_topmetal2_worst_um"] == "none"


# Inputs that cannot be judged

def test_missing_file_fails(tmp_path):
    status, _, out = run(str(tmp_path / "absent.gds"))
    assert status == 2
    assert "cannot read" in out


def test_garbled_file_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout\n\x00\x01\x02")
    status, _, _ = run(str(garbled))
    assert status == 2


def test_truncated_file_fails(tmp_path):
    whole = Path(draw(tmp_path / "whole.gds", tie(0, 0, 2, 2) + nplus(17, 0, 19, 2)))
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(whole.read_bytes()[:-60])
    status, _, _ = run(str(truncated))
    assert status == 2


def test_no_checked_layer_fails(tmp_path):
    status, _, out = check(tmp_path, [(OTHER, (0, 0, 1, 1))])
    assert status == 2
    assert "no shape on Activ" in out


def test_several_top_cells_fail_without_top(tmp_path):
    path = draw(tmp_path / "tops.gds", tie(0, 0, 2, 2) + nplus(17, 0, 19, 2), tops=("core", "stray"))
    assert run(path)[0] == 2
    assert run("--top", "core", path)[0] == 0


def test_needed_rule_without_subject_fails(tmp_path):
    path = draw(tmp_path / "metal.gds", metal_pair(METAL1, 0.5, 0.2, 0.25, 1.1))
    assert run(path)[0] == 0
    status, _, out = run("--need", "lu_b", path)
    assert status == 2
    assert "nothing to judge for lu_b" in out


def test_one_missing_file_fails_the_run(tmp_path):
    good = draw(tmp_path / "good.gds", tie(0, 0, 2, 2) + nplus(17, 0, 19, 2))
    status, _, _ = run(good, str(tmp_path / "absent.gds"))
    assert status == 2
