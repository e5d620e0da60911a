import math
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "layout_rules.py"

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
         "Metal5": (67, 0), "TopMetal2": (134, 0)}


def draw(folder, shapes, name="case.gds", top="hemtrip_core"):
    """Write shapes, a list of (layer, (left, bottom, right, top)) in um, to a GDS."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    path = folder / name
    layout.write(str(path))
    return path


def run(path, top="hemtrip_core"):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), top],
                            capture_output=True, text=True, timeout=300)
    rules = {}
    for line in result.stdout.splitlines():
        match = re.match(r"(\S+)\s+(\d+)\s+(.*)", line)
        if match:
            rules[match[1]] = (int(match[2]), match[3])
    return result, rules


def worst_tie(rules):
    return float(re.search(r"worst tie distance ([\d.]+) um", rules["LU.b"][1])[1])


def n_plus(box):
    return (ACTIV, box)


def tie(box):
    return [(ACTIV, box), (PSD, box)]


def lines(layer, width, run, space, x=0.0, y=0.0, neighbour=0.2):
    """A line of the given width and a neighbour above it over the given run."""
    return [(METAL[layer], (x, y, x + run, y + width)),
            (METAL[layer], (x, y + width + space, x + run, y + width + space + neighbour))]


# LU.b

@pytest.mark.parametrize("far_edge, code", [(19.0, 0), (21.0, 1)])
def test_tie_distance_to_far_edge(tmp_path, far_edge, code):
    # Near edge stays within 20 um, so only the far part of the N+ area can fail
    shapes = tie((0, 0, 2, 2)) + [n_plus((far_edge - 2, 0, far_edge + 2, 2))]
    result, rules = run(draw(tmp_path, shapes))
    assert result.returncode == code, result.stdout
    assert worst_tie(rules) == pytest.approx(far_edge, abs=0.002)
    assert rules["LU.b"][0] == code


def test_tie_distance_is_euclidean(tmp_path):
    shapes = tie((0, 0, 1, 1)) + [n_plus((12, 15, 13, 17))]
    result, rules = run(draw(tmp_path, shapes))
    assert result.returncode == 0, result.stdout
    assert worst_tie(rules) == pytest.approx(20.0, abs=0.002)

    shapes = tie((0, 0, 1, 1)) + [n_plus((12, 15, 13.6, 17.8))]
    result, rules = run(draw(tmp_path, shapes))
    assert result.returncode == 1
    assert worst_tie(rules) == pytest.approx(math.hypot(12.6, 16.8), abs=0.002)


def test_tie_between_two_areas(tmp_path):
    # Farthest point sits midway along the strip, at no vertex
    shapes = tie((0, 0, 1, 1)) + tie((39, 0, 40, 1)) + [n_plus((1, 30, 39, 31))]
    result, rules = run(draw(tmp_path, shapes))
    assert result.returncode == 1
    assert worst_tie(rules) == pytest.approx(math.hypot(19, 30), abs=0.002)


def test_tie_ring(tmp_path):
    # Farthest point is the centre of the enclosed N+ area
    ring = [(0, 0, 50, 1), (0, 49, 50, 50), (0, 1, 1, 49), (49, 1, 50, 49)]
    shapes = [shape for box in ring for shape in tie(box)] + [n_plus((20, 20, 30, 30))]
    result, rules = run(draw(tmp_path, shapes))
    assert result.returncode == 1
    assert worst_tie(rules) == pytest.approx(24.0, abs=0.002)


@pytest.mark.parametrize("order", [(6.0, 15.0), (15.0, 6.0)])
def test_worst_tie_either_order(tmp_path, order):
    shapes = []
    for row, distance in enumerate(order):
        y = 50.0 * row
        shapes += tie((0, y, 1, y + 1)) + [n_plus((distance, y, distance + 1, y + 1))]
    result, rules = run(draw(tmp_path, shapes))
    assert result.returncode == 0
    assert worst_tie(rules) == pytest.approx(15.0, abs=0.002)


def test_violation_place(tmp_path):
    shapes = tie((0, 0, 1, 1)) + [n_plus((10, 0, 30, 1)), n_plus((-40, 100, -30, 101))]
    shapes += tie((-40, 90, -30, 91))
    result, rules = run(draw(tmp_path, shapes))
    assert result.returncode == 1
    assert rules["LU.b"][0] == 1
    assert "at (25.500, 0.500)" in result.stdout


def test_areas_inside_nwell(tmp_path):
    # N+ in the well needs no tie, and P+ in the well is no tie
    shapes = tie((0, 0, 1, 1)) + [n_plus((100, 0, 101, 1)), (NWELL, (90, -10, 110, 10))]
    result, rules = run(draw(tmp_path, shapes))
    assert result.returncode == 0
    assert rules["LU.b"] == (0, "no N+ area outside NWell")

    shapes = tie((0, 0, 1, 1)) + [n_plus((5, 0, 6, 1)), (NWELL, (-10, -10, 2, 10))]
    result, rules = run(draw(tmp_path, shapes))
    assert result.returncode == 1
    assert rules["LU.b"] == (1, "no substrate tie")


def test_no_n_plus_area(tmp_path):
    result, rules = run(draw(tmp_path, tie((0, 0, 1, 1))))
    assert result.returncode == 0
    assert rules["LU.b"] == (0, "no N+ area outside NWell")
    assert rules["M1.e"] == (0, "no Metal1")


# Wide-line spacing

SPACE_CASES = [
    # rule, layer, width, run, space at the limit
    ("M1.e", "Metal1", 0.5, 2.0, 0.22),
    ("M2.e", "Metal2", 0.5, 2.0, 0.24),
    ("M3.e", "Metal3", 0.5, 2.0, 0.24),
    ("M4.e", "Metal4", 0.5, 2.0, 0.24),
    ("M5.e", "Metal5", 0.5, 2.0, 0.24),
    ("M1.f", "Metal1", 12.0, 12.0, 0.6),
    ("M2.f", "Metal2", 12.0, 12.0, 0.6),
    ("M3.f", "Metal3", 12.0, 12.0, 0.6),
    ("M4.f", "Metal4", 12.0, 12.0, 0.6),
    ("M5.f", "Metal5", 12.0, 12.0, 0.6),
    ("TM2.bR", "TopMetal2", 6.0, 60.0, 5.0),
]


@pytest.mark.parametrize("rule, layer, width, run_length, space", SPACE_CASES)
def test_space_at_limit(tmp_path, rule, layer, width, run_length, space):
    neighbour = 2.0 if layer == "TopMetal2" else 0.2
    shapes = lines(layer, width, run_length, space, neighbour=neighbour)
    result, rules = run(draw(tmp_path, shapes))
    assert result.returncode == 0, result.stdout
    assert rules[rule][0] == 0

    shapes = lines(layer, width, run_length, space - 0.01, neighbour=neighbour)
    result, rules = run(draw(tmp_path, shapes))
    assert result.returncode == 1, result.stdout
    assert rules[rule][0] == 1
    centre = f"at ({run_length / 2:.3f}, {width + (space - 0.01) / 2:.3f})"
    assert centre in result.stdout


def test_metal1_space_is_not_metal2_space(tmp_path):
    shapes = lines("Metal1", 0.5, 2.0, 0.23) + lines("Metal2", 0.5, 2.0, 0.23)
    result, rules = run(draw(tmp_path, shapes))
    assert result.returncode == 1
    assert rules["M1.e"][0] == 0
    assert rules["M2.e"][0] == 1


@pytest.mark.parametrize("layer, width, run_length, space", [
    ("Metal1", 0.3, 5.0, 0.2),        # not wider than 0.3 um
    ("Metal1", 0.5, 1.0, 0.2),        # run not above 1 um
    ("Metal2", 0.39, 5.0, 0.22),      # not wider than 0.39 um
    ("Metal1", 10.0, 20.0, 0.3),      # 0.6 um needs a line wider than 10 um
    ("Metal3", 12.0, 10.0, 0.3),      # 0.6 um needs a run above 10 um
    ("TopMetal2", 5.0, 60.0, 3.0),    # not wider than 5 um
    ("TopMetal2", 6.0, 50.0, 3.0),    # run not above 50 um
])
def test_lines_not_covered(tmp_path, layer, width, run_length, space):
    neighbour = 2.0 if layer == "TopMetal2" else 0.2
    shapes = lines(layer, width, run_length, space, neighbour=neighbour)
    result, rules = run(draw(tmp_path, shapes))
    assert result.returncode == 0, result.stdout


def test_run_just_above_limit(tmp_path):
    shapes = [(METAL["Metal1"], (0, 0, 5, 0.5)), (METAL["Metal1"], (0, 0.7, 1.005, 0.9))]
    result, rules = run(draw(tmp_path, shapes))
    assert result.returncode == 1
    assert rules["M1.e"][0] == 1


def test_two_wide_lines(tmp_path):
    shapes = lines("Metal1", 0.5, 2.0, 0.2, neighbour=0.5)
    result, rules = run(draw(tmp_path, shapes))
    assert result.returncode == 1
    assert rules["M1.e"][0] == 1


def test_violations_counted_apart(tmp_path):
    shapes = lines("Metal4", 0.5, 2.0, 0.2) + lines("Metal4", 0.5, 2.0, 0.2, x=10.0, y=-5.0)
    result, rules = run(draw(tmp_path, shapes))
    assert result.returncode == 1
    assert rules["M4.e"][0] == 2
    assert "at (1.000, 0.600), (11.000, -4.400)" in result.stdout


def test_cells_below_top(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("hemtrip_core")
    unit = layout.create_cell("unit")
    for layer, box in tie((0, 0, 1, 1)) + [n_plus((3, 0, 4, 1))]:
        unit.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(db.DTrans.R90, db.DVector(50, 0))))
    top.shapes(layout.layer(*ACTIV)).insert(db.DBox(50, 30, 51, 31))
    path = tmp_path / "case.gds"
    layout.write(str(path))

    result, rules = run(path)
    assert result.returncode == 1
    assert worst_tie(rules) == pytest.approx(math.hypot(1, 30), abs=0.002)


# Inputs that must fail

def test_missing_gds(tmp_path):
    result, _ = run(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "does not exist" in result.stderr


@pytest.mark.parametrize("content", [b"", b"not a layout\n", b"\x00\x06\x00\x02\x02\x58\x00"])
def test_garbled_gds(tmp_path, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    result, _ = run(path)
    assert result.returncode == 2
    assert "error" in result.stderr


def test_truncated_gds(tmp_path):
    path = draw(tmp_path, tie((0, 0, 1, 1)))
    path.write_bytes(path.read_bytes()[:100])
    result, _ = run(path)
    assert result.returncode == 2
    assert "cannot be read" in result.stderr


def test_missing_top_cell(tmp_path):
    result, _ = run(draw(tmp_path, tie((0, 0, 1, 1)), top="other"))
    assert result.returncode == 2
    assert "has no cell hemtrip_core" in result.stderr


def test_empty_top_cell(tmp_path):
    result, _ = run(draw(tmp_path, []))
    assert result.returncode == 2
    assert "holds no shapes" in result.stderr
