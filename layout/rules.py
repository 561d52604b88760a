#!/usr/bin/env python3
import argparse
import math
import os
import sys
import traceback

import klayout.db as db

# LAYERS
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
IND = (27, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL4 = (50, 0)
DIGISUB = (60, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

REQUIRED = {"Activ": ACTIV, "pSD": PSD, "NWell": NWELL, "Metal1": METAL1}

# LU.b, SG13G2 Layout Rules section 7.2.2
TIE_REACH = 20.0  # um

# WIDE-LINE SPACING, SG13G2 Layout Rules sections 5.16, 5.17 and 5.25
# TM2.bR is only a recommended rule in the kit's deck, and is always checked here.
# rule, layer name, layer, line wider than, parallel run above, min space (um)
WIDE_SPACE_RULES = [
    ("M1.e", "Metal1", METAL1, 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", METAL1, 10.0, 10.0, 0.6),
    *[(f"M{n}.{rule}", f"Metal{n}", layer, width, run, space)  # Mn.e, Mn.f
      for n, layer in ((2, METAL2), (3, METAL3), (4, METAL4), (5, METAL5))
      for rule, width, run, space in (("e", 0.39, 1.0, 0.24), ("f", 10.0, 10.0, 0.6))],
    ("TM2.bR", "TopMetal2", TOPMETAL2, 5.0, 50.0, 5.0),
]


class InputError(Exception):
    pass


def load(path, top_name):
    if not os.path.isfile(path):
        raise InputError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError(f"{path}: unreadable ({error})")

    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise InputError(f"{path}: no cell named {top_name}")
        return layout, top
    tops = list(layout.each_top_cell())
    if len(tops) != 1:
        raise InputError(f"{path}: {len(tops)} top cells, name one with --top")
    return layout, layout.cell(tops[0])


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


# LU.B

def disk(radius):
    """Convex polygon that holds the disk of the given radius (dbu), with its flats on the axes."""
    sides = max(4, min(512, 4 * int(2 * math.pi * radius / 32)))
    outer = radius / math.cos(math.pi / sides)
    points = []
    for j in range(sides):
        angle = (2 * j + 1) * math.pi / sides
        points.append((outward(outer * math.cos(angle)), outward(outer * math.sin(angle))))
    return hull(points)


def hull(points):
    """Counter-clockwise convex hull (monotone chain)."""
    def turn(o, a, b):
        return (a[0] - o[0]) * (b[1] - o[1]) - (a[1] - o[1]) * (b[0] - o[0])

    ordered = sorted(set(points))
    lower, upper = [], []
    for chain, sequence in ((lower, ordered), (upper, ordered[::-1])):
        for point in sequence:
            while len(chain) >= 2 and turn(chain[-2], chain[-1], point) <= 0:
                chain.pop()
            chain.append(point)
    return lower[:-1] + upper[:-1]


def outward(value):
    # Vertices are rounded away from the centre so the grid never cuts into the disk, and a tie
    # at exactly the limit on an axis or a diagonal still counts as reached.
    nearest = round(value)
    if abs(value - nearest) < 1e-6:
        return nearest
    return math.ceil(value) if value > 0 else math.floor(value)


def convex_sum(first, second):
    """Minkowski sum of two convex counter-clockwise point lists."""
    def from_lowest(points):
        start = min(range(len(points)), key=lambda i: (points[i][1], points[i][0]))
        points = points[start:] + points[:start]
        return points + points[:2]

    first, second = from_lowest(first), from_lowest(second)
    last_first, last_second = len(first) - 2, len(second) - 2
    i = j = 0
    result = []
    while i < last_first or j < last_second:
        result.append(db.Point(first[i][0] + second[j][0], first[i][1] + second[j][1]))
        a = (first[i + 1][0] - first[i][0], first[i + 1][1] - first[i][1])
        b = (second[j + 1][0] - second[j][0], second[j + 1][1] - second[j][1])
        cross = a[0] * b[1] - a[1] * b[0]
        if j == last_second or (i < last_first and cross > 0):
            i += 1
        elif i == last_first or cross < 0:
            j += 1
        else:
            i, j = i + 1, j + 1
    return db.Polygon(result)


def counter_clockwise(polygon):
    points = [(point.x, point.y) for point in polygon.each_point_hull()]
    twice_area = sum(points[k - 1][0] * points[k][1] - points[k][0] * points[k - 1][1] for k in range(len(points)))
    return points if twice_area > 0 else points[::-1]


def grown(pieces, radius):
    # KLayout's own minkowski_sum takes seconds on a ring with a 512-gon, so the ties are cut into
    # convex pieces and each sum is formed by merging edge directions.
    circle = disk(radius)
    return db.Region([convex_sum(piece, circle) for piece in pieces]).merged()


def lu_b(layout, top, reach):
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nsd_block = region(layout, top, NSD_BLOCK)
    nwell = region(layout, top, NWELL)
    pwell_block = region(layout, top, PWELL_BLOCK)
    digisub = region(layout, top, DIGISUB)

    # Substrate and ties as the kit's deck derives them (pwell, nactiv, pactiv, ptap, nact_fet)
    chip = db.Region(top.bbox())
    pwell = chip - pwell_block - nwell - (digisub - digisub.sized(-1))
    nplus = (activ - (psd + nsd_block)) & pwell
    ties = ((activ & psd) & pwell).merged()
    if nplus.is_empty():
        return 0.0, [], ties.count()
    if ties.is_empty():
        return math.inf, sorted(polygon.bbox() for polygon in nplus.merged().each()), 0

    pieces = [counter_clockwise(piece) for piece in ties.decompose_convex_to_region().each()]

    def beyond(radius):
        return nplus - grown(pieces, radius)

    # The kit's deck flags only N+ areas that touch no grown tie at all, so an area reaching partly
    # past 20 um passes there. Every uncovered part is flagged here, as the rule text reads.
    limit = round(reach / layout.dbu)
    outside = beyond(limit)
    violations = sorted(polygon.bbox() for polygon in outside.merged().each())

    # Worst distance by bisection on whole dbu
    if outside.is_empty():
        low, high = 0, limit
    else:
        span = (nplus + ties).bbox()
        low, high = limit, math.ceil(math.hypot(span.width(), span.height()))
    while high - low > 1:
        middle = (low + high) // 2
        if beyond(middle).is_empty():
            high = middle
        else:
            low = middle
    return high * layout.dbu, violations, ties.count()


# WIDE-LINE SPACING

def wide_space(layout, top, layer, width, run, space, exclude=None):
    dbu = layout.dbu
    metal = region(layout, top, layer)
    half = round(width / 2 / dbu)
    body = metal - exclude if exclude is not None else metal

    # A line of exactly the width threshold vanishes in the shrink, so only wider lines remain
    wide = body.sized(-half).sized(half)
    limit, shortest = round(space / dbu), round(run / dbu) + 1
    beside = metal.separation_check(wide, limit, False, db.Region.Euclidian, None, shortest, None)

    # The deck's shielded check of metal against its wide part misses two wide lines facing each
    # other, because each wide edge lies on its own metal edge. Wide lines are checked among themselves too.
    between = wide.space_check(limit, False, db.Region.Euclidian, None, shortest, None)

    found = {}
    for pair in list(beside.each()) + list(between.each()):
        ends = [tuple(sorted(((edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)))) for edge in (pair.first, pair.second)]
        found.setdefault(frozenset(ends), pair)
    return sorted((pair.bbox().center().x * dbu, pair.bbox().center().y * dbu, pair.distance() * dbu)
                  for pair in found.values())


# REPORT

def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell (default: the only top cell)")
    args = parser.parse_args(argv)

    try:
        layout, top = load(args.gds, args.top)
        for name, layer in REQUIRED.items():
            if region(layout, top, layer).is_empty():
                raise InputError(f"{args.gds}: no {name} ({layer[0]}/{layer[1]}) shapes under {top.name}")

        worst, uncovered, tie_count = lu_b(layout, top, TIE_REACH)
        spacing = []
        for rule, name, layer, width, run, space in WIDE_SPACE_RULES:
            exclude = region(layout, top, IND) if rule == "TM2.bR" else None  # TM2.bR note 1
            spacing.append((rule, name, space, wide_space(layout, top, layer, width, run, space, exclude)))
    except InputError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    except Exception:
        traceback.print_exc()
        print("rules: check could not run", file=sys.stderr)
        return 2

    # FIGURES
    print(f"rules.lu_b_violations = {len(uncovered)}")
    print(f"rules.lu_b_worst_um = {worst:.3f}")
    print(f"rules.lu_b_ties = {tie_count}")
    for rule, _, _, pairs in spacing:
        print(f"rules.{rule.lower().replace('.', '_')}_violations = {len(pairs)}")
    total = sum(len(pairs) for *_, pairs in spacing)
    print(f"rules.metal_space_violations = {total}")

    # VIOLATIONS
    dbu = layout.dbu
    for box in uncovered:
        print(f"violation LU.b N+Activ ({box.left * dbu:.3f}, {box.bottom * dbu:.3f}; "
              f"{box.right * dbu:.3f}, {box.top * dbu:.3f}) um, more than {TIE_REACH:g} um from a substrate tie")
    for rule, name, space, pairs in spacing:
        for x, y, distance in pairs:
            print(f"violation {rule} {name} ({x:.3f}, {y:.3f}) um, space {distance:.3f} um below {space:g} um")

    return 1 if uncovered or total else 0


if __name__ == "__main__":
    sys.exit(main())
