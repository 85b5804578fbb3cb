"""Tests of the layout rule check"""

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPTS = Path(__file__).resolve().parent.parent / "scripts"
sys.path.insert(0, str(SCRIPTS))
import rule_check  # noqa: E402

# layer numbers from the kit's sg13g2.lyp, written out again so that a wrong table in the script shows
LAYERS = {"Activ": (1, 0), "nSD": (7, 0), "pSD": (14, 0), "NWell": (31, 0), "Metal1": (8, 0), "Metal2": (10, 0),
          "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0), "IND": (27, 0)}


def draw(path, shapes, top="TOP"):
    """Write a GDS file of (layer name, (left, bottom, right, top) in um) boxes in one cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for name, box in shapes:
        cell.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(*box))
    layout.write(str(path))
    print(f"drew {len(shapes)} boxes into {path.name}")
    return path


def tie(left, bottom, right, top):
    return [("Activ", (left, bottom, right, top)), ("pSD", (left - 0.03, bottom - 0.03, right + 0.03, top + 0.03))]


def nplus(left, bottom, right, top):
    return [("Activ", (left, bottom, right, top)), ("nSD", (left - 0.03, bottom - 0.03, right + 0.03, top + 0.03))]


def neighbours(layer, width, pairs):
    """A wide line along x with narrow lines above it, each (left, run, space)."""
    narrow = 2.0 if layer == "TopMetal2" else 0.2
    length = max(left + run for left, run, _ in pairs) + 2
    shapes = [(layer, (0, 0, length, width))]
    shapes += [(layer, (left, width + space, left + run, width + space + narrow)) for left, run, space in pairs]
    return shapes


def run(tmp_path, shapes):
    return rule_check.check(draw(tmp_path / "case.gds", shapes))


# LU.b

@pytest.mark.parametrize("far_edge, passes", [(20.0, True), (22.0, False)])
def test_latchup_farthest_point(tmp_path, far_edge, passes):
    result = run(tmp_path, tie(0, 0, 1, 1) + nplus(5, 0, far_edge, 1))
    assert result.lu_distance == pytest.approx(far_edge - 1, abs=0.002)
    assert result.lu_point[0] == pytest.approx(far_edge, abs=0.01)
    assert result.lu_failed is not passes
    assert result.passed is passes


def test_latchup_ignores_nwell(tmp_path):
    well = [("NWell", (19, -2, 80, 3))]
    inside = tie(21, 0, 22, 1) + nplus(60, 0, 61, 1)
    result = run(tmp_path, tie(0, 0, 1, 1) + nplus(5, 0, 18, 1) + well + inside)
    assert result.lu_distance == pytest.approx(17, abs=0.002)
    assert result.passed


def test_latchup_without_tie_fails(tmp_path):
    result = run(tmp_path, nplus(0, 0, 2, 1))
    assert result.lu_failed
    assert not result.passed


# wide-metal spacing bands

@pytest.mark.parametrize("layer, width, run_length, space, rule, passes", [
    ("Metal1", 0.35, 2.0, 0.23, "M1.e", True),
    ("Metal1", 0.35, 2.0, 0.21, "M1.e", False),
    ("Metal2", 0.41, 1.2, 0.25, "Mn.e", True),
    ("Metal2", 0.41, 1.2, 0.23, "Mn.e", False),
    ("Metal3", 0.41, 1.2, 0.23, "Mn.e", False),
    ("Metal4", 0.41, 1.2, 0.23, "Mn.e", False),
    ("Metal5", 0.41, 1.2, 0.23, "Mn.e", False),
    ("Metal3", 10.5, 12.0, 0.61, "Mn.f", True),
    ("Metal3", 10.5, 12.0, 0.59, "Mn.f", False),
    ("Metal1", 10.5, 12.0, 0.59, "M1.f", False),
    ("TopMetal2", 5.5, 55.0, 5.1, "TM2.bR", True),
    ("TopMetal2", 5.5, 55.0, 4.9, "TM2.bR", False),
])
def test_band_limit(tmp_path, layer, width, run_length, space, rule, passes):
    result = run(tmp_path, neighbours(layer, width, [(1.0, run_length, space)]))
    assert result.least[layer, rule] == pytest.approx(space, abs=1e-6)
    assert result.passed is passes
    if not passes:
        assert [(violation.layer, violation.rule) for violation in result.violations] == [(layer, rule)]
        violation = result.violations[0]
        assert violation.space == pytest.approx(space, abs=1e-6)
        assert (violation.x, violation.y) == pytest.approx((1.0 + run_length / 2, width + space / 2), abs=0.001)


@pytest.mark.parametrize("layer, width, run_length, space, rule", [
    ("Metal1", 0.35, 0.9, 0.21, "M1.e"),
    ("Metal1", 0.28, 2.0, 0.21, "M1.e"),
    ("Metal2", 0.41, 0.8, 0.23, "Mn.e"),
    ("Metal2", 0.37, 2.0, 0.23, "Mn.e"),
    ("Metal3", 10.5, 9.0, 0.59, "Mn.f"),
    ("Metal3", 9.8, 12.0, 0.59, "Mn.f"),
    ("TopMetal2", 5.5, 45.0, 4.9, "TM2.bR"),
    ("TopMetal2", 4.8, 55.0, 4.9, "TM2.bR"),
])
def test_short_run_or_narrow_line_is_not_checked(tmp_path, layer, width, run_length, space, rule):
    result = run(tmp_path, neighbours(layer, width, [(1.0, run_length, space)]))
    assert result.passed
    assert result.least[layer, rule] is None


def test_two_wide_lines_are_checked(tmp_path):
    result = run(tmp_path, [("Metal2", (0, 0, 3, 0.5)), ("Metal2", (0, 0.73, 3, 1.23))])
    assert [violation.space for violation in result.violations] == pytest.approx([0.23], abs=1e-6)


def test_line_wide_over_a_short_stretch_is_not_checked(tmp_path):
    result = run(tmp_path, [("Metal2", (0, 0, 5, 0.2)), ("Metal2", (2, -0.3, 2.8, 0.2)), ("Metal2", (0, 0.43, 5, 0.63))])
    assert result.passed
    assert result.least["Metal2", "Mn.e"] is None


def test_space_through_a_line_is_not_checked(tmp_path):
    shapes = [("Metal1", (0, 0, 12, 10.5)), ("Metal1", (0, 10.68, 12, 10.84)), ("Metal1", (0, 11.02, 12, 11.22))]
    result = run(tmp_path, shapes)
    found = sorted((violation.rule, round(violation.space, 3)) for violation in result.violations)
    assert found == [("M1.e", 0.18), ("M1.f", 0.18)]


def test_inductor_is_left_out_of_topmetal2(tmp_path):
    shapes = neighbours("TopMetal2", 5.5, [(1.0, 55.0, 4.9)]) + [("IND", (-1, -1, 60, 15))]
    assert run(tmp_path, shapes).passed


# nearest violation, both drawing orders

@pytest.mark.parametrize("spaces", [(0.20, 0.22), (0.22, 0.20)])
def test_nearest_in_one_layer(tmp_path, spaces):
    result = run(tmp_path, neighbours("Metal2", 0.5, [(1.0, 2.0, spaces[0]), (10.0, 2.0, spaces[1])]))
    assert len(result.violations) == 2
    assert result.nearest.space == pytest.approx(0.20, abs=1e-6)
    assert result.nearest.x == pytest.approx(2.0 if spaces[0] < spaces[1] else 11.0, abs=0.001)


@pytest.mark.parametrize("spaces", [(0.20, 0.21), (0.21, 0.20)])
def test_nearest_across_layers(tmp_path, spaces):
    result = run(tmp_path, neighbours("Metal1", 0.5, [(1.0, 2.0, spaces[0])]) +
                 neighbours("Metal4", 0.5, [(1.0, 2.0, spaces[1])]))
    assert len(result.violations) == 2
    assert result.nearest.space == pytest.approx(0.20, abs=1e-6)
    assert result.nearest.layer == ("Metal1" if spaces[0] < spaces[1] else "Metal4")


# the command line

def test_command_line_reports_and_fails(tmp_path):
    path = draw(tmp_path / "case.gds", neighbours("Metal2", 0.5, [(1.0, 2.0, 0.23)]) + tie(0, 10, 1, 11))
    done = subprocess.run([sys.executable, str(SCRIPTS / "rule_check.py"), str(path)], capture_output=True, text=True)
    print(done.stdout)
    assert done.returncode == 1
    assert "nearest violation: Metal2 Mn.e: space 0.230 um" in done.stdout
    assert "LU.b: no N+ active area" in done.stdout


def test_command_line_passes_clean_layout(tmp_path, capsys):
    path = draw(tmp_path / "case.gds", neighbours("Metal2", 0.5, [(1.0, 2.0, 0.25)]) + tie(0, 0, 1, 1) + nplus(5, 0, 8, 1))
    assert rule_check.main([str(path)]) == 0
    assert "farthest N+ point is 7.000 um" in capsys.readouterr().out


# a check that can't run fails

def test_missing_file_fails(tmp_path, capsys):
    assert rule_check.main([str(tmp_path / "absent.gds")]) == 2
    assert "no such file" in capsys.readouterr().out


@pytest.mark.parametrize("content", [b"not a layout\n" * 20, b"\x00\x06\x00\x02" + bytes(range(256)) * 4])
def test_garbled_file_fails(tmp_path, capsys, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    assert rule_check.main([str(path)]) == 2
    assert "ERROR" in capsys.readouterr().out


def test_cut_file_fails(tmp_path, capsys):
    whole = draw(tmp_path / "whole.gds", neighbours("Metal2", 0.5, [(1.0, 2.0, 0.25)])).read_bytes()
    path = tmp_path / "cut.gds"
    path.write_bytes(whole[:len(whole) // 2])
    assert rule_check.main([str(path)]) == 2
    assert "unreadable GDS" in capsys.readouterr().out


def test_missing_top_cell_fails(tmp_path, capsys):
    path = draw(tmp_path / "case.gds", neighbours("Metal2", 0.5, [(1.0, 2.0, 0.25)]))
    assert rule_check.main([str(path), "--top", "OTHER"]) == 2
    assert "no cell named OTHER" in capsys.readouterr().out


def test_empty_layout_fails(tmp_path, capsys):
    assert rule_check.main([str(draw(tmp_path / "case.gds", []))]) == 2
    assert "holds no shapes" in capsys.readouterr().out


def test_two_top_cells_need_a_name(tmp_path, capsys):
    layout = db.Layout()
    for name in ("ONE", "TWO"):
        layout.create_cell(name).shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(tmp_path / "two.gds"))
    assert rule_check.main([str(tmp_path / "two.gds")]) == 2
    assert "name one with --top" in capsys.readouterr().out
    assert rule_check.main([str(tmp_path / "two.gds"), "--top", "TWO"]) == 0
