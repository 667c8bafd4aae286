"""Tests of the latch-up and wide-metal spacing check."""

import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

CHECKER = Path(__file__).resolve().parent.parent / "layout" / "check_rules.py"

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)
IND = (27, 0)

VIOLATION = re.compile(r"^\s+(\S+) violation: (.*)$")


def write_gds(path, shapes, top="trimosc_core"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, (left, bottom, right, top_edge) in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top_edge))
    layout.write(str(path))
    return path


def run_checker(gds, top="trimosc_core"):
    result = subprocess.run(
        [sys.executable, str(CHECKER), str(gds), top], capture_output=True, text=True, check=False
    )
    violations = []
    for line in result.stdout.splitlines():
        match = VIOLATION.match(line)
        if match:
            violations.append((match.group(1), match.group(2)))
    return result.returncode, violations, result.stdout


def figure(text, label):
    return float(re.search(label + r" ([0-9.]+) um", text).group(1))


def tie(left, bottom, right, top):
    return [(ACTIV, (left, bottom, right, top)), (PSD, (left - 0.2, bottom - 0.2, right + 0.2, top + 0.2))]


def nplus(left, bottom, right, top):
    return [(ACTIV, (left, bottom, right, top))]


def check(tmp_path, shapes):
    return run_checker(write_gds(tmp_path / "case.gds", shapes))


# LU.b
def test_nplus_beyond_tie_reach_is_flagged(tmp_path):
    code, violations, _ = check(tmp_path, tie(0, 0, 1, 1) + nplus(21.5, 0, 22.5, 1))
    assert code == 1
    assert [rule for rule, _ in violations] == ["LU.b"]
    assert figure(violations[0][1], "lies") == pytest.approx(21.5, abs=0.002)


def test_nplus_within_tie_reach_passes(tmp_path):
    code, violations, output = check(tmp_path, tie(0, 0, 1, 1) + nplus(20, 0, 21, 1))
    assert violations == []
    assert code == 0, output
    assert "LU.b: 0 violations" in output


def test_nplus_flagged_on_either_side_of_the_tie(tmp_path):
    code, violations, _ = check(tmp_path, tie(30, 0, 31, 1) + nplus(9, 0, 10, 1) + nplus(51, 0, 52, 1))
    assert code == 1
    distances = sorted(figure(text, "lies") for rule, text in violations if rule == "LU.b")
    assert distances == pytest.approx([21.0, 21.0], abs=0.002)


def test_far_part_of_a_near_area_is_flagged(tmp_path):
    code, violations, _ = check(tmp_path, tie(0, 0, 1, 1) + nplus(6, 0, 22, 1))
    assert code == 1
    assert [rule for rule, _ in violations] == ["LU.b"]
    assert figure(violations[0][1], "lies") == pytest.approx(21.0, abs=0.002)


def test_diagonal_reach_is_euclidean(tmp_path):
    # 14.5 um apart in both x and y is 20.5 um, and the far corner is 14.6 um off in each
    code, violations, _ = check(tmp_path, tie(0, 0, 1, 1) + nplus(15.5, 15.5, 15.6, 15.6))
    assert code == 1
    assert figure(violations[0][1], "lies") == pytest.approx(14.6 * 2**0.5, abs=0.002)
    code, violations, _ = check(tmp_path, tie(0, 0, 1, 1) + nplus(14.9, 14.9, 15.0, 15.0))
    assert code == 0


def test_nplus_in_nwell_is_not_checked(tmp_path):
    shapes = tie(0, 0, 1, 1) + nplus(40, 0, 41, 1) + [(NWELL, (39, -1, 42, 2))]
    code, violations, _ = check(tmp_path, shapes)
    assert (code, violations) == (0, [])


def test_blocked_nsd_is_not_nplus(tmp_path):
    shapes = tie(0, 0, 1, 1) + nplus(40, 0, 41, 1) + [(NSD_BLOCK, (39.5, -0.5, 41.5, 1.5))]
    code, violations, _ = check(tmp_path, shapes)
    assert (code, violations) == (0, [])


def test_pplus_in_nwell_is_no_tie(tmp_path):
    shapes = tie(0, 0, 1, 1) + [(NWELL, (-1, -1, 2, 2))] + nplus(10, 0, 11, 1)
    code, violations, _ = check(tmp_path, shapes)
    assert code == 1
    assert "no substrate tie" in violations[0][1]


# Wide-line spacing
def two_lines(layer, width, gap, run, other_width):
    return [(layer, (0, 0, width, run)), (layer, (width + gap, 0, width + gap + other_width, run))]


def test_metal1_gap_beside_wide_line_is_flagged(tmp_path):
    code, violations, _ = check(tmp_path, two_lines(METAL1, 0.31, 0.21, 2, 0.2))
    assert code == 1
    assert [rule for rule, _ in violations] == ["M1.e"]
    assert figure(violations[0][1], "space") == pytest.approx(0.21)
    assert figure(violations[0][1], "run of") == pytest.approx(2.0)


def test_metal1_wide_line_on_the_right_is_flagged(tmp_path):
    shapes = [(METAL1, (0, 0, 0.2, 2)), (METAL1, (0.41, 0, 0.72, 2))]
    code, violations, _ = check(tmp_path, shapes)
    assert code == 1
    assert [rule for rule, _ in violations] == ["M1.e"]


def test_metal1_two_wide_lines_report_once(tmp_path):
    code, violations, _ = check(tmp_path, two_lines(METAL1, 0.31, 0.21, 2, 0.5))
    assert [rule for rule, _ in violations] == ["M1.e"]


def test_metal1_gap_at_the_limit_passes(tmp_path):
    code, violations, output = check(tmp_path, two_lines(METAL1, 0.31, 0.22, 2, 0.2))
    assert (code, violations) == (0, []), output


def test_metal1_narrow_line_is_not_held(tmp_path):
    code, violations, _ = check(tmp_path, two_lines(METAL1, 0.30, 0.21, 2, 0.2))
    assert (code, violations) == (0, [])


def test_metal1_short_run_is_not_held(tmp_path):
    code, violations, _ = check(tmp_path, two_lines(METAL1, 0.31, 0.21, 1.0, 0.2))
    assert (code, violations) == (0, [])


@pytest.mark.parametrize("layer,rule", [(METAL2, "M2.e"), (METAL3, "M3.e"), (METAL4, "M4.e"), (METAL5, "M5.e")])
def test_upper_metal_gap_beside_wide_line_is_flagged(tmp_path, layer, rule):
    code, violations, _ = check(tmp_path, two_lines(layer, 0.40, 0.23, 2, 0.2))
    assert code == 1
    assert [name for name, _ in violations] == [rule]
    assert figure(violations[0][1], "space") == pytest.approx(0.23)


def test_metal2_gap_at_the_limit_passes(tmp_path):
    code, violations, _ = check(tmp_path, two_lines(METAL2, 0.40, 0.24, 2, 0.2))
    assert (code, violations) == (0, [])


def test_metal2_narrow_line_is_not_held(tmp_path):
    code, violations, _ = check(tmp_path, two_lines(METAL2, 0.39, 0.23, 2, 0.2))
    assert (code, violations) == (0, [])


@pytest.mark.parametrize("layer,rule", [(METAL1, "M1.f"), (METAL2, "M2.f"), (METAL5, "M5.f")])
def test_very_wide_line_gap_is_flagged(tmp_path, layer, rule):
    code, violations, _ = check(tmp_path, two_lines(layer, 10.5, 0.55, 11, 0.5))
    assert code == 1
    assert [name for name, _ in violations] == [rule]
    assert figure(violations[0][1], "space") == pytest.approx(0.55)
    assert figure(violations[0][1], "run of") == pytest.approx(11.0)


def test_very_wide_line_gap_at_the_limit_passes(tmp_path):
    code, violations, _ = check(tmp_path, two_lines(METAL1, 10.5, 0.6, 11, 0.5))
    assert (code, violations) == (0, [])


def test_very_wide_rule_needs_both_width_and_run(tmp_path):
    code, violations, _ = check(tmp_path, two_lines(METAL1, 10.0, 0.55, 11, 0.5))
    assert (code, violations) == (0, [])
    code, violations, _ = check(tmp_path, two_lines(METAL1, 10.5, 0.55, 10, 0.5))
    assert (code, violations) == (0, [])


def test_topmetal2_gap_beside_wide_line_is_flagged(tmp_path):
    code, violations, _ = check(tmp_path, two_lines(TOPMETAL2, 5.1, 4.9, 51, 2))
    assert code == 1
    assert [rule for rule, _ in violations] == ["TM2.bR"]
    assert figure(violations[0][1], "space") == pytest.approx(4.9)
    assert figure(violations[0][1], "run of") == pytest.approx(51.0)


def test_topmetal2_gap_at_the_limit_passes(tmp_path):
    code, violations, _ = check(tmp_path, two_lines(TOPMETAL2, 5.1, 5.0, 51, 2))
    assert (code, violations) == (0, [])


def test_topmetal2_narrow_line_or_short_run_is_not_held(tmp_path):
    code, violations, _ = check(tmp_path, two_lines(TOPMETAL2, 5.0, 4.9, 51, 2))
    assert (code, violations) == (0, [])
    code, violations, _ = check(tmp_path, two_lines(TOPMETAL2, 5.1, 4.9, 50, 2))
    assert (code, violations) == (0, [])


def test_topmetal2_inside_inductor_is_not_held(tmp_path):
    shapes = two_lines(TOPMETAL2, 5.1, 4.9, 51, 2) + [(IND, (-1, -1, 6.1, 52))]
    code, violations, _ = check(tmp_path, shapes)
    assert (code, violations) == (0, [])


# Inputs that cannot be checked
def test_missing_gds_fails(tmp_path):
    code, _, output = run_checker(tmp_path / "absent.gds")
    assert code == 2
    assert "no such file" in output


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("not a layout\n")
    code, _, output = run_checker(path)
    assert code == 2
    assert "cannot be read" in output


def test_truncated_gds_fails(tmp_path):
    path = write_gds(tmp_path / "whole.gds", two_lines(METAL1, 0.31, 0.22, 2, 0.2))
    data = path.read_bytes()
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(data[: len(data) // 2])
    code, _, output = run_checker(truncated)
    assert code == 2
    assert "cannot be read" in output


def test_missing_top_cell_fails(tmp_path):
    path = write_gds(tmp_path / "case.gds", tie(0, 0, 1, 1), top="other")
    code, _, output = run_checker(path)
    assert code == 2
    assert "no top cell trimosc_core" in output


def test_placed_cell_missing_from_the_file_fails(tmp_path):
    layout = db.Layout()
    top = layout.create_cell("trimosc_core")
    top.shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 1, 1))
    absent = layout.create_cell("absent")
    absent.ghost_cell = True
    top.insert(db.CellInstArray(absent.cell_index(), db.Trans()))
    path = tmp_path / "ghost.gds"
    layout.write(str(path))
    code, _, output = run_checker(path)
    assert code == 2
    assert "placed but not defined" in output


def test_empty_top_cell_fails(tmp_path):
    code, _, output = run_checker(write_gds(tmp_path / "empty.gds", []))
    assert code == 2
    assert "has no shapes" in output


def test_line_behind_a_narrow_line_is_shielded(tmp_path):
    shapes = [(METAL1, (0, 0, 10.5, 11)), (METAL1, (10.7, 0, 10.86, 11)), (METAL1, (11.04, 0, 11.24, 11))]
    code, violations, _ = check(tmp_path, shapes)
    assert code == 1
    assert sorted(rule for rule, _ in violations) == ["M1.e", "M1.f"]
    assert all(figure(text, "space") == pytest.approx(0.2) for _, text in violations)
