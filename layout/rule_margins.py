#!/usr/bin/env python3
import argparse
import math
import sys
from collections import defaultdict
from pathlib import Path
from typing import NamedTuple

import klayout.db as db
import numpy as np

# SG13G2 layer table (layer, datatype)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
METALS = {
    "metal1": (8, 0),
    "metal2": (10, 0),
    "metal3": (30, 0),
    "metal4": (50, 0),
    "metal5": (67, 0),
    "topmetal2": (134, 0),
}

LU_B_LIMIT_UM = 20.0


class SpaceRule(NamedTuple):
    name: str
    layer: str
    width_um: float
    run_um: float
    space_um: float


SPACE_RULES = (
    SpaceRule("metal1_wide", "metal1", 0.3, 1.0, 0.22),
    SpaceRule("metal2_wide", "metal2", 0.39, 1.0, 0.24),
    SpaceRule("metal3_wide", "metal3", 0.39, 1.0, 0.24),
    SpaceRule("metal4_wide", "metal4", 0.39, 1.0, 0.24),
    SpaceRule("metal5_wide", "metal5", 0.39, 1.0, 0.24),
    SpaceRule("metal1_10um", "metal1", 10.0, 10.0, 0.6),
    SpaceRule("metal2_10um", "metal2", 10.0, 10.0, 0.6),
    SpaceRule("metal3_10um", "metal3", 10.0, 10.0, 0.6),
    SpaceRule("metal4_10um", "metal4", 10.0, 10.0, 0.6),
    SpaceRule("metal5_10um", "metal5", 10.0, 10.0, 0.6),
    SpaceRule("topmetal2_wide", "topmetal2", 5.0, 50.0, 5.0),
)

# spaces are searched out to this multiple of the rule
SEARCH_FACTOR = 4

# The ties are grown by a regular polygon inscribed in the circle, so the
# distance found lies between the bracket's low end times cos(pi / sides)
# and its high end.
CIRCLE_SIDES = 256
BRACKET_UM = 0.002


class LayoutError(Exception):
    pass


class TieDistance(NamedTuple):
    largest_um: float
    resolution_um: float


class Space(NamedTuple):
    rule: SpaceRule
    least_um: float | None
    has_wide: bool


def load(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: not a readable layout ({error})") from None

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutError(f"{path}: no cell named {cell_name}")
        return layout, cell

    tops = layout.top_cells()
    if not tops:
        raise LayoutError(f"{path}: no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(top.name for top in tops))
        raise LayoutError(f"{path}: several top cells ({names}), choose one with --cell")
    return layout, tops[0]


def shapes(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


# N+ and P+ Activ in the p-well, as the kit's DRC deck derives them
def nplus_and_ties(layout, cell):
    activ = shapes(layout, cell, ACTIV)
    if activ.is_empty():
        raise LayoutError(f"cell {cell.name} has no Activ {ACTIV[0]}/{ACTIV[1]}")

    psd = shapes(layout, cell, PSD)
    digisub = shapes(layout, cell, DIGISUB)
    no_pwell = (
        shapes(layout, cell, NWELL)
        + shapes(layout, cell, PWELL_BLOCK)
        + (digisub - digisub.sized(-max(1, round(0.001 / layout.dbu))))
    )

    nplus = activ - psd - shapes(layout, cell, NSD_BLOCK) - no_pwell
    ties = (activ & psd) - no_pwell
    if ties.is_empty():
        raise LayoutError(
            f"cell {cell.name} has no substrate tie (Activ {ACTIV[0]}/{ACTIV[1]} "
            f"and pSD {PSD[0]}/{PSD[1]} outside NWell)"
        )
    return nplus, ties


def circle(radius):
    angles = 2 * np.pi * np.arange(CIRCLE_SIDES) / CIRCLE_SIDES
    points = radius * np.stack([np.cos(angles), np.sin(angles)], axis=1)
    return np.round(points).astype(np.int64)


# Region.minkowski_sum takes seconds on a few hundred ties, so convex pieces
# are grown here. Each corner carries the arc of the circle between the
# outward normals of its two edges.
def convex_sum(polygon, circle_points):
    corners = np.array([(point.x, point.y) for point in polygon.each_point_hull()], dtype=np.int64)
    x, y = corners[:, 0], corners[:, 1]
    if (x * np.roll(y, -1) - np.roll(x, -1) * y).sum() < 0:
        corners = corners[::-1]

    outline = []
    for index, corner in enumerate(corners):
        before = corner - corners[index - 1]
        after = corners[(index + 1) % len(corners)] - corner
        arc = (circle_points @ before >= 0) & (circle_points @ after <= 0)
        picked = np.nonzero(arc)[0]
        if picked.size == 0:
            continue
        if arc[0] and arc[-1] and not arc.all():
            gap = np.argmin(arc)
            picked = np.concatenate([picked[picked >= gap], picked[picked < gap]])
        outline.append(corner + circle_points[picked])
    return db.Polygon([db.Point(int(x), int(y)) for x, y in np.concatenate(outline)])


def covered(nplus, tie_pieces, radius):
    circle_points = circle(radius)
    grown = db.Region()
    for piece in tie_pieces.each():
        grown.insert(convex_sum(piece, circle_points))
    return (nplus - grown).is_empty()


def largest_tie_distance(nplus, ties, dbu):
    if nplus.is_empty():
        return None

    shrink = math.cos(math.pi / CIRCLE_SIDES)
    tie_pieces = ties.decompose_convex_to_region()
    box = (nplus + ties).bbox()
    low = 0.0
    high = math.hypot(box.width(), box.height()) / shrink + 2
    iterations = max(1, math.ceil(math.log2(high * dbu / BRACKET_UM)))

    for _ in range(iterations):
        middle = (low + high) / 2
        if covered(nplus, tie_pieces, middle):
            high = middle
        else:
            low = middle

    # two grid steps for the rounded polygon corners
    resolution = high - low * shrink + 2
    return TieDistance(high * dbu, resolution * dbu)


def line_key(edge):
    dx, dy = edge.dx(), edge.dy()
    divisor = math.gcd(dx, dy)
    ux, uy = dx // divisor, dy // divisor
    if ux < 0 or (ux == 0 and uy < 0):
        ux, uy = -ux, -uy
    return ux, uy, ux * edge.p1.y - uy * edge.p1.x


def position(edge, key):
    ux, uy, _ = key
    first = ux * edge.p1.x + uy * edge.p1.y
    second = ux * edge.p2.x + uy * edge.p2.y
    return min(first, second), max(first, second)


def index_edges(edges):
    lines = defaultdict(list)
    for edge in edges.each():
        if edge.is_degenerate():
            continue
        key = line_key(edge)
        lines[key].append(position(edge, key))
    return lines


def on_lines(edge, lines):
    if edge.is_degenerate():
        return
    key = line_key(edge)
    start, stop = position(edge, key)
    ux, uy, _ = key
    norm = ux * ux + uy * uy
    origin = ux * edge.p1.x + uy * edge.p1.y
    for low, high in lines.get(key, ()):
        begin, end = max(start, low), min(stop, high)
        if end > begin:
            yield tuple(
                (edge.p1.x + (t - origin) * ux / norm, edge.p1.y + (t - origin) * uy / norm)
                for t in (begin, end)
            )


def projected_run(part, edge):
    length = edge.length()
    vx, vy = edge.dx() / length, edge.dy() / length
    ends = [(x - edge.p1.x) * vx + (y - edge.p1.y) * vy for x, y in part]
    return min(max(ends), length) - max(min(ends), 0.0)


def beside(edge, other, lines, run):
    return any(projected_run(part, other) > run for part in on_lines(edge, lines))


def least_space(metal, rule, dbu, exclude=None):
    half = round(rule.width_um / 2 / dbu)
    body = metal - exclude if exclude is not None else metal
    wide = body.sized(-half).sized(half) & metal
    if wide.is_empty():
        return Space(rule, None, False)

    # Space pairs are taken from the metal alone and kept where one edge runs
    # along the wide part. A shielded two-layer check of the metal against its
    # own wide part reports nothing where the two coincide.
    run = round(rule.run_um / dbu)
    window = round(rule.space_um * SEARCH_FACTOR / dbu)
    pairs = metal.space_check(window, False, db.Metrics.Euclidian, None, run + 1, None)
    wide_lines = index_edges(wide.edges())

    least = None
    for pair in pairs.each():
        if beside(pair.first, pair.second, wide_lines, run) or beside(pair.second, pair.first, wide_lines, run):
            if least is None or pair.distance() < least:
                least = pair.distance()
    return Space(rule, None if least is None else least * dbu, True)


def measure(path, cell_name=None):
    layout, cell = load(path, cell_name)
    dbu = layout.dbu

    nplus, ties = nplus_and_ties(layout, cell)
    distance = largest_tie_distance(nplus, ties, dbu)

    inductor = shapes(layout, cell, IND)
    spaces = []
    for rule in SPACE_RULES:
        metal = shapes(layout, cell, METALS[rule.layer])
        # inductors take no wide-line space on TopMetal2
        exclude = inductor if rule.layer == "topmetal2" else None
        spaces.append(least_space(metal, rule, dbu, exclude))
    return distance, spaces


def report(distance, spaces):
    lines = []
    if distance is None:
        lines.append("lu_b: no N+ Activ outside an n-well")
    else:
        lines.append(f"lu_b_distance_max_um = {distance.largest_um:.3f}")
        lines.append(f"lu_b_distance_resolution_um = {distance.resolution_um:.3f}")
    lines.append(f"lu_b_limit_um = {LU_B_LIMIT_UM:g}")

    for space in spaces:
        rule = space.rule
        if not space.has_wide:
            lines.append(f"{rule.name}: no {rule.layer} line wider than {rule.width_um:g} um")
            continue
        if space.least_um is None:
            window = rule.space_um * SEARCH_FACTOR
            lines.append(
                f"{rule.name}: no space below {window:g} um over a run above {rule.run_um:g} um"
            )
        else:
            lines.append(f"{rule.name}_space_min_um = {space.least_um:.3f}")
        lines.append(f"{rule.name}_space_rule_um = {rule.space_um:g}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Print the LU.b tie distance and the wide-line spaces of a GDS layout."
    )
    parser.add_argument("gds", help="layout file")
    parser.add_argument("--cell", help="cell to measure (default: the one top cell)")
    arguments = parser.parse_args(argv)

    try:
        result = measure(arguments.gds, arguments.cell)
    except LayoutError as error:
        print(f"rule_margins: {error}", file=sys.stderr)
        return 1
    print(report(*result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
