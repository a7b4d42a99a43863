"""Layout rule measurement tests"""
import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "rules.py"
sys.path.insert(0, str(SCRIPT.parent))
import rules  # noqa: E402


def write_gds(path, boxes, name="top"):
    """A GDS with one top cell holding (layer, x1, y1, x2, y2) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, x1, y1, x2, y2 in boxes:
        cell.shapes(layout.layer(*rules.LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def run_script(*args):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result.returncode, result.stdout


# layout pieces

def tie(x, y, contact=True):
    """A 1 um square P+ tap with its lower left corner at (x, y)."""
    boxes = [("Activ", x, y, x + 1, y + 1), ("pSD", x - 0.2, y - 0.2, x + 1.2, y + 1.2)]
    if contact:
        boxes.append(("Cont", x + 0.42, y + 0.42, x + 0.58, y + 0.58))
    return boxes


def tie_ring(x, y, size, width=1.0):
    """A square P+ tap ring of outer size with its lower left corner at (x, y), one contact per side."""
    sides = [(x, y, x + size, y + width), (x, y + size - width, x + size, y + size),
             (x, y + width, x + width, y + size - width), (x + size - width, y + width, x + size, y + size - width)]
    boxes = []
    for x1, y1, x2, y2 in sides:
        middle_x, middle_y = (x1 + x2) / 2, (y1 + y2) / 2
        boxes += [("Activ", x1, y1, x2, y2), ("pSD", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2),
                  ("Cont", middle_x - 0.08, middle_y - 0.08, middle_x + 0.08, middle_y + 0.08)]
    return boxes


def n_plus(x1, y1, x2, y2, contact=False):
    boxes = [("Activ", x1, y1, x2, y2)]
    if contact:
        middle_x, middle_y = (x1 + x2) / 2, (y1 + y2) / 2
        boxes.append(("Cont", middle_x - 0.08, middle_y - 0.08, middle_x + 0.08, middle_y + 0.08))
    return boxes


def line_pair(layer, width, space, run, x=0.0, y=0.0):
    """Two lines of equal width facing each other over run."""
    return [(layer, x, y, x + run, y + width), (layer, x, y + width + space, x + run, y + 2 * width + space)]


def tie_figure(tmp_path, boxes):
    layout, cell = rules.top_cell(write_gds(tmp_path / "tie.gds", boxes))
    worst, where, failures = rules.worst_tie_distance(layout, cell)
    return worst, failures


def space_figure(tmp_path, boxes, layer, width, run, limit):
    layout, cell = rules.top_cell(write_gds(tmp_path / "space.gds", boxes))
    space, where = rules.smallest_wide_space(layout, cell, layer, width, run, limit)
    return space


# LU.b distance to a substrate tie

@pytest.mark.parametrize("distance, broken", [(19.0, False), (21.0, True)])
def test_tie_distance_straight(tmp_path, distance, broken):
    worst, failures = tie_figure(tmp_path, tie(0, 0) + n_plus(1 + distance - 2, 0, 1 + distance, 1))
    assert worst == pytest.approx(distance, abs=0.05)
    assert bool(failures) == broken


@pytest.mark.parametrize("distance, broken", [(19.9, False), (20.1, True)])
def test_tie_distance_is_euclidean(tmp_path, distance, broken):
    x, y = 1 + 0.6 * distance, 1 + 0.8 * distance
    worst, failures = tie_figure(tmp_path, tie(0, 0) + n_plus(x - 1, y - 1, x, y))
    assert worst == pytest.approx(distance, abs=0.05)
    assert bool(failures) == broken


def test_tie_distance_inside_nwell_ignored(tmp_path):
    boxes = tie(0, 0) + n_plus(40, 0, 42, 1) + [("NWell", 38, -2, 44, 3)]
    worst, failures = tie_figure(tmp_path, boxes)
    assert worst is None
    assert failures == []


def test_tie_without_contact_not_counted(tmp_path):
    boxes = tie(0, 0) + tie(18, 0, contact=False) + n_plus(20, 0, 22, 1)
    worst, failures = tie_figure(tmp_path, boxes)
    assert worst == pytest.approx(21.0, abs=0.05)
    assert failures


def test_no_tie_is_infinite(tmp_path):
    worst, failures = tie_figure(tmp_path, tie(0, 0, contact=False) + n_plus(5, 0, 6, 1))
    assert math.isinf(worst)
    assert failures


@pytest.mark.parametrize("order", [(15.0, 18.0), (18.0, 15.0)])
def test_tie_distance_worst_area(tmp_path, order):
    right, above = order
    boxes = tie(0, 0) + n_plus(right, 0, 1 + right, 1) + n_plus(0, above, 1, 1 + above)
    worst, failures = tie_figure(tmp_path, boxes)
    assert worst == pytest.approx(18.0, abs=0.05)
    assert failures == []


# The centre of a ring's box lies in its hole, off the tie.
def ring_centre_case(size):
    middle = size / 2
    return tie_ring(0, 0, size) + n_plus(middle - 0.5, middle - 0.5, middle + 0.5, middle + 0.5)


def ring_near_case():
    return tie_ring(0, 0, 60.0) + n_plus(5, 29.5, 6, 30.5) + n_plus(29.5, 49, 30.5, 50)


@pytest.mark.parametrize("size, distance, broken", [(40.0, 19.0, False), (60.0, 29.0, True)])
def test_tie_ring_centre(tmp_path, size, distance, broken):
    worst, failures = tie_figure(tmp_path, ring_centre_case(size))
    assert worst == pytest.approx(distance, abs=0.05)
    assert bool(failures) == broken


def test_tie_ring_near_side(tmp_path):
    worst, failures = tie_figure(tmp_path, ring_near_case())
    assert worst == pytest.approx(10.0, abs=0.05)
    assert failures == []


def test_tie_bound_off_the_tie_stops(tmp_path, monkeypatch):
    layout, cell = rules.top_cell(write_gds(tmp_path / "ring.gds", ring_centre_case(60.0)))
    centre = db.Point(30000, 30000)
    monkeypatch.setattr(rules, "tie_vertices", lambda ties: iter([centre]))
    with pytest.raises(RuntimeError, match="uncovered"):
        rules.worst_tie_distance(layout, cell)


def test_contacted_n_plus_not_a_tie(tmp_path):
    worst, failures = tie_figure(tmp_path, tie(0, 0) + n_plus(30, 0, 32, 1, contact=True))
    assert worst == pytest.approx(31.0, abs=0.05)
    assert failures


def test_p_plus_in_nwell_not_a_tie(tmp_path):
    boxes = tie(0, 0) + tie(32, 0) + [("NWell", 30, -2, 36, 3)] + n_plus(38, 0, 40, 1)
    worst, failures = tie_figure(tmp_path, boxes)
    assert worst == pytest.approx(39.0, abs=0.05)
    assert failures


# wide-metal spacing

@pytest.mark.parametrize("space, broken", [(0.21, True), (0.23, False)])
def test_metal1_wide_space(tmp_path, space, broken):
    found = space_figure(tmp_path, line_pair("Metal1", 0.4, space, 2.0), "Metal1", 0.3, 1.0, 0.22)
    assert found == pytest.approx(space, abs=1e-6)
    assert (found < 0.22) == broken


@pytest.mark.parametrize("width", [0.2, 0.3])
def test_metal1_narrow_lines_not_judged(tmp_path, width):
    assert space_figure(tmp_path, line_pair("Metal1", width, 0.19, 2.0), "Metal1", 0.3, 1.0, 0.22) is None


@pytest.mark.parametrize("run, judged", [(0.8, False), (1.0, False), (1.2, True)])
def test_metal1_short_run_not_judged(tmp_path, run, judged):
    found = space_figure(tmp_path, line_pair("Metal1", 0.4, 0.21, run), "Metal1", 0.3, 1.0, 0.22)
    assert (found is not None) == judged


def test_metal1_wide_beside_narrow(tmp_path):
    boxes = [("Metal1", 0, 0, 2, 0.4), ("Metal1", 0, 0.61, 2, 0.81)]
    assert space_figure(tmp_path, boxes, "Metal1", 0.3, 1.0, 0.22) == pytest.approx(0.21, abs=1e-6)


def test_metal1_notch(tmp_path):
    boxes = [("Metal1", 0, 0, 2, 0.4), ("Metal1", 0, 0.61, 2, 1.01), ("Metal1", 2, 0, 2.4, 1.01)]
    assert space_figure(tmp_path, boxes, "Metal1", 0.3, 1.0, 0.22) == pytest.approx(0.21, abs=1e-6)


@pytest.mark.parametrize("layer", ["Metal2", "Metal5"])
@pytest.mark.parametrize("space, broken", [(0.23, True), (0.25, False)])
def test_upper_metal_wide_space(tmp_path, layer, space, broken):
    found = space_figure(tmp_path, line_pair(layer, 0.5, space, 2.0), layer, 0.39, 1.0, 0.24)
    assert found == pytest.approx(space, abs=1e-6)
    assert (found < 0.24) == broken


def test_upper_metal_width_threshold(tmp_path):
    assert space_figure(tmp_path, line_pair("Metal2", 0.39, 0.23, 2.0), "Metal2", 0.39, 1.0, 0.24) is None


# layer, line width, run length, wider than, run above, limit, and a space each side of the limit
WIDE_CASES = [
    ("Metal3", 11.0, 12.0, 10.0, 10.0, 0.6, 0.55, True),
    ("Metal3", 11.0, 12.0, 10.0, 10.0, 0.6, 0.65, False),
    ("TopMetal2", 6.0, 60.0, 5.0, 50.0, 5.0, 4.9, True),
    ("TopMetal2", 6.0, 60.0, 5.0, 50.0, 5.0, 5.1, False),
]


@pytest.mark.parametrize("layer, width, length, wider, run, limit, space, broken", WIDE_CASES)
def test_very_wide_space(tmp_path, layer, width, length, wider, run, limit, space, broken):
    found = space_figure(tmp_path, line_pair(layer, width, space, length), layer, wider, run, limit)
    assert found == pytest.approx(space, abs=1e-6)
    assert (found < limit) == broken


def test_very_wide_needs_long_run(tmp_path):
    boxes = line_pair("Metal1", 11.0, 0.55, 9.0)
    assert space_figure(tmp_path, boxes, "Metal1", 10.0, 10.0, 0.6) is None


def test_top_metal2_short_run_not_judged(tmp_path):
    boxes = line_pair("TopMetal2", 6.0, 4.9, 40.0)
    assert space_figure(tmp_path, boxes, "TopMetal2", 5.0, 50.0, 5.0) is None


@pytest.mark.parametrize("order", [(0.30, 0.25), (0.25, 0.30)])
def test_metal_space_worst_pair(tmp_path, order):
    boxes = line_pair("Metal1", 0.4, order[0], 2.0) + line_pair("Metal1", 0.4, order[1], 2.0, y=5.0)
    assert space_figure(tmp_path, boxes, "Metal1", 0.3, 1.0, 0.22) == pytest.approx(0.25, abs=1e-6)


# script exit status

@pytest.mark.parametrize("boxes", [
    tie(0, 0) + n_plus(10, 0, 20, 1) + line_pair("Metal1", 0.4, 0.23, 2.0, y=5.0),
    ring_near_case(),
])
def test_script_passes(tmp_path, boxes):
    code, output = run_script(write_gds(tmp_path / "clean.gds", boxes))
    assert code == 0
    assert "rules: pass" in output


@pytest.mark.parametrize("boxes", [
    tie(0, 0) + n_plus(19, 0, 22, 1),
    tie(0, 0) + n_plus(5, 0, 6, 1) + line_pair("Metal2", 0.5, 0.23, 2.0, y=5.0),
    n_plus(5, 0, 6, 1),
    ring_centre_case(60.0),
])
def test_script_fails(tmp_path, boxes):
    code, output = run_script(write_gds(tmp_path / "broken.gds", boxes))
    assert code == 1
    assert "FAIL" in output


def test_script_names_cell(tmp_path):
    path = write_gds(tmp_path / "named.gds", tie(0, 0) + n_plus(5, 0, 6, 1), name="amris_core")
    assert run_script(path, "--cell", "amris_core")[0] == 0


def test_script_missing_gds(tmp_path):
    assert run_script(tmp_path / "absent.gds")[0] == 2


def test_script_garbled_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is no stream file" * 10)
    assert run_script(path)[0] == 2


def test_script_unknown_cell(tmp_path):
    path = write_gds(tmp_path / "named.gds", tie(0, 0) + n_plus(5, 0, 6, 1))
    assert run_script(path, "--cell", "nokit_core")[0] == 2


def test_script_two_top_cells(tmp_path):
    layout = db.Layout()
    layout.create_cell("first").shapes(layout.layer(1, 0)).insert(db.Box(0, 0, 1000, 1000))
    layout.create_cell("second").shapes(layout.layer(1, 0)).insert(db.Box(0, 0, 1000, 1000))
    path = tmp_path / "two.gds"
    layout.write(str(path))
    assert run_script(path)[0] == 2
