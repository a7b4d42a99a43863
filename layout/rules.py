#!/usr/bin/env python3
"""Latch-up and wide-metal rule measurement"""
import argparse
import math
import sys
from pathlib import Path

try:
    import klayout.db as db
except ImportError as error:
    print(f"rules: cannot import klayout.db ({error})", file=sys.stderr)
    raise SystemExit(2)

from layers import LAYERS  # noqa: E402

TIE_LIMIT_UM = 20.0
TIE_TOLERANCE_UM = 0.005
DISK_ERROR_UM = 0.002

# layer, line wider than, run above, smallest space (um)
SPACING_RULES = [
    ("Metal1", 0.30, 1.0, 0.22),
    ("Metal2", 0.39, 1.0, 0.24),
    ("Metal3", 0.39, 1.0, 0.24),
    ("Metal4", 0.39, 1.0, 0.24),
    ("Metal5", 0.39, 1.0, 0.24),
    ("Metal1", 10.0, 10.0, 0.60),
    ("Metal2", 10.0, 10.0, 0.60),
    ("Metal3", 10.0, 10.0, 0.60),
    ("Metal4", 10.0, 10.0, 0.60),
    ("Metal5", 10.0, 10.0, 0.60),
    ("TopMetal2", 5.0, 50.0, 5.0),
]

# Spaces are searched up to twice the limit, so a clean neighbour is still reported as a figure.
SEARCH_FACTOR = 2.0


def top_cell(path, name=None):
    """The layout and the named or single top cell of a GDS file, or ValueError."""
    if not Path(path).is_file():
        raise ValueError(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ValueError(f"cannot read {path}: {error}") from error
    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            raise ValueError(f"no cell {name} in {path}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path} has {len(tops)} top cells, name one with --cell")
    return layout, tops[0]


def shapes(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def point_um(layout, point):
    return f"({point.x * layout.dbu:.3f}, {point.y * layout.dbu:.3f})"


# latch-up

def n_plus_areas(layout, cell):
    return shapes(layout, cell, "Activ") - shapes(layout, cell, "pSD") - shapes(layout, cell, "NWell")


def substrate_ties(layout, cell):
    p_plus = shapes(layout, cell, "Activ") & shapes(layout, cell, "pSD")
    return (p_plus - shapes(layout, cell, "NWell")).interacting(shapes(layout, cell, "Cont"))


def disk(radius, error):
    """An inscribed polygon of a circle, at most error inside it."""
    if radius <= error:
        count = 8
    else:
        count = max(8, math.ceil(math.pi / math.acos(1.0 - error / radius)))
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / count)),
                                round(radius * math.sin(2 * math.pi * k / count))) for k in range(count)])


def tie_vertices(ties):
    for polygon in ties.each():
        yield from polygon.each_point_hull()
        for hole in range(polygon.holes()):
            yield from polygon.each_point_hole(hole)


def uncovered(area, ties, radius, error):
    return area - ties.minkowski_sum(disk(radius, error))


def tie_distance(layout, area, ties):
    """Largest distance (dbu) from a point of area to the nearest tie, and where it is."""
    if ties.is_empty():
        return math.inf, area.bbox().center()

    # bound the distance by the best tie vertex
    # The anchor must lie on a tie. The centre of a ring tie's box lies in its hole,
    # and a bound taken from there can be far below the true distance.
    box = area.bbox()
    corners = [box.p1, box.p2, db.Point(box.left, box.top), db.Point(box.right, box.bottom)]
    bound = min(max(corner.distance(vertex) for corner in corners) for vertex in tie_vertices(ties))
    error = max(1, round(DISK_ERROR_UM / layout.dbu))
    tolerance = max(1, round(TIE_TOLERANCE_UM / layout.dbu))
    high = math.ceil(bound) + error + 1
    near = ties.interacting(db.Region(box.enlarged(high, high)))
    if not uncovered(area, near, high, error).is_empty():
        raise RuntimeError(f"LU.b bound {high * layout.dbu:.3f} um leaves part of the N+ area at"
                           f" {point_um(layout, box.center())} um uncovered")

    # The inscribed disk makes the sized ties smaller than the true ones, so the
    # distance found by bisection is an upper bound within tolerance plus disk error.
    low = 0
    while high - low > tolerance:
        middle = (low + high) // 2
        if uncovered(area, near, middle, error).is_empty():
            high = middle
        else:
            low = middle
    left = uncovered(area, near, low, error)
    where = left.bbox().center() if not left.is_empty() else box.center()
    return high, where


def worst_tie_distance(layout, cell):
    """Worst LU.b figure (um) over every N+ area, its location and the areas beyond the limit."""
    ties = substrate_ties(layout, cell)
    areas = n_plus_areas(layout, cell)
    print(f"LU.b: {areas.count()} N+ areas outside NWell, {ties.count()} substrate ties")
    worst, worst_where, failures = None, None, []
    for polygon in areas.each():
        distance, where = tie_distance(layout, db.Region(polygon), ties)
        distance_um = distance * layout.dbu
        center = point_um(layout, polygon.bbox().center())
        if math.isinf(distance_um):
            print(f"LU.b: N+ area at {center} um has no substrate tie")
            failures.append(f"LU.b N+ area at {center} um has no substrate tie")
        else:
            print(f"LU.b: N+ area at {center} um, farthest point {point_um(layout, where)} um"
                  f" is {distance_um:.3f} um from a tie")
            if distance_um > TIE_LIMIT_UM:
                failures.append(f"LU.b {distance_um:.3f} um > {TIE_LIMIT_UM:g} um at {point_um(layout, where)} um")
        if worst is None or distance_um > worst:
            worst, worst_where = distance_um, where
    return worst, worst_where, failures


# wide-metal spacing

def wide_parts(metal, width):
    """Parts of metal wider than width (dbu): an opening by half the width.

    An odd width also keeps lines of exactly that width, which errs on the safe side.
    """
    half = width // 2
    return metal.sized(-half).sized(half)


def wide_spaces(metal, width, run, search):
    """Edge pairs closer than search, with a run above run (dbu), where one side is a wide part.

    A line counts as wide where it survives shrinking by half the width, so only
    lines strictly wider than the width are kept. The run is KLayout's projection
    of one facing edge onto the other, taken as at least run plus one grid step.
    Distances are Euclidean and include notches within one polygon.
    """
    wide_edges = wide_parts(metal, width).edges()
    if wide_edges.is_empty():
        return []
    pairs = metal.space_check(search, False, db.Metrics.Euclidian, None, run + 1, None)
    return [pair for pair in pairs.each()
            if not (db.Edges(pair.first) & wide_edges).is_empty()
            or not (db.Edges(pair.second) & wide_edges).is_empty()]


def smallest_wide_space(layout, cell, name, width_um, run_um, limit_um):
    """Smallest space (um) beside a wide line and where it is, or None."""
    dbu = layout.dbu
    metal = shapes(layout, cell, name)
    pairs = wide_spaces(metal, round(width_um / dbu), round(run_um / dbu), round(SEARCH_FACTOR * limit_um / dbu))
    if not pairs:
        return None, None
    pair = min(pairs, key=lambda p: p.distance())
    return pair.distance() * dbu, pair.bbox().center()


def spacing_figures(layout, cell):
    """Smallest space of every wide-metal variant, and the variants below their limit."""
    figures, failures = [], []
    for name, width_um, run_um, limit_um in SPACING_RULES:
        label = f"{name} wider than {width_um:g} um, run above {run_um:g} um"
        space, where = smallest_wide_space(layout, cell, name, width_um, run_um, limit_um)
        if space is None:
            print(f"{label}: none within {SEARCH_FACTOR * limit_um:g} um, limit {limit_um:g} um")
        else:
            print(f"{label}: {space:.3f} um at {point_um(layout, where)} um, limit {limit_um:g} um")
            if space < limit_um:
                failures.append(f"{label}: space {space:.3f} um < {limit_um:g} um at {point_um(layout, where)} um")
        figures.append((label, space, limit_um))
    return figures, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and wide-metal spacing on a GDS file.")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    args = parser.parse_args(argv)

    # measure both rules
    try:
        layout, cell = top_cell(args.gds, args.cell)
        print(f"rules: {args.gds}, cell {cell.name}")
        tie_worst, tie_where, tie_failures = worst_tie_distance(layout, cell)
        figures, space_failures = spacing_figures(layout, cell)
    except Exception as error:
        print(f"rules: measurement stopped: {error}", file=sys.stderr)
        return 2

    # print the worst of each rule
    print("worst figures:")
    if tie_worst is None:
        print(f"  LU.b: no N+ area outside NWell, limit {TIE_LIMIT_UM:g} um")
    elif math.isinf(tie_worst):
        print(f"  LU.b: no substrate tie for the N+ area at {point_um(layout, tie_where)} um, limit {TIE_LIMIT_UM:g} um")
    else:
        print(f"  LU.b: {tie_worst:.3f} um at {point_um(layout, tie_where)} um, limit {TIE_LIMIT_UM:g} um")
    for label, space, limit_um in figures:
        shown = "none" if space is None else f"{space:.3f} um"
        print(f"  {label}: {shown}, limit {limit_um:g} um")

    # list what is broken
    failures = tie_failures + space_failures
    for failure in failures:
        print(f"FAIL {failure}")
    print("rules: fail" if failures else "rules: pass")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
