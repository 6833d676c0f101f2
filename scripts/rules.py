#!/usr/bin/env python3
"""Latch-up tie distance and wide-metal space"""

import math
import sys

import klayout.db as db

# Layers of the kit's GDS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)

# Tie distance of LU.b, um
TIE_DISTANCE = 20.0

# Wide-line space rules: metal, layer, width above, run above, least space (um)
WIDE_RULES = [
    ("Metal1", (8, 0), 0.30, 1.0, 0.22),
    ("Metal1", (8, 0), 10.0, 10.0, 0.60),
]
for name, layer in (("Metal2", (10, 0)), ("Metal3", (30, 0)), ("Metal4", (50, 0)), ("Metal5", (67, 0))):
    WIDE_RULES.append((name, layer, 0.39, 1.0, 0.24))
    WIDE_RULES.append((name, layer, 10.0, 10.0, 0.60))
WIDE_RULES.append(("TopMetal2", (134, 0), 5.0, 50.0, 5.0))

# How far beyond each least space the margin is looked for, um
SEARCH = 2.0

# Points on the circle that bounds the tie distance
CIRCLE_POINTS = 256


class RuleError(Exception):
    pass


def load(path):
    """Read a GDS and return its layout and flattened top cell."""
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise RuleError(f"cannot read {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def region(layout, top, layer):
    """Return the merged shapes of one layer, flattened."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    result = db.Region(top.begin_shapes_rec(index))
    result.merge()
    return result


def circle(radius):
    """Return the polygon inscribed in a circle of the radius, in database units.

    Its reach falls short of the circle by at most radius x (1 - cos(pi / points)), 1.5 nm at 20 um,
    so a tie distance read with it is never shorter than the true one.
    """
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def covered(area, ties, distance):
    """Return the part of area farther than distance (database units) from every tie."""
    if distance <= 0:
        return area - ties
    reach = ties.minkowski_sum(circle(distance))
    reach.merge()
    return area - reach


def tie_check(layout, top):
    """Measure LU.b: every part of N+ outside a well within the tie distance of a substrate tie."""
    dbu = layout.dbu
    activ = region(layout, top, ACTIV)
    implant_n = region(layout, top, NSD) + (activ - (region(layout, top, NSD_BLOCK) + region(layout, top, PSD)))
    active_n = activ & implant_n
    active_p = activ - active_n
    nwell = region(layout, top, NWELL)
    nplus = active_n - nwell
    nplus.merge()
    ties = (active_p - nwell).interacting(region(layout, top, CONT))
    ties.merge()

    # Count N+ parts out of reach
    if nplus.is_empty():
        print("rules: no N+ area outside a well")
        return 0, TIE_DISTANCE
    limit = round(TIE_DISTANCE / dbu)
    outside = covered(nplus, ties, limit)
    violations = outside.count()

    # Find the farthest N+ point by bisection on the reach
    if ties.is_empty():
        print("rules: N+ area outside a well with no substrate tie")
        return violations, -1e6
    box = nplus.bbox() + ties.bbox()
    low, high = 0, round(math.hypot(box.width(), box.height())) + 1
    while high - low > 2:
        middle = (low + high) // 2
        if covered(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    farthest = high * dbu
    print(f"rules: LU.b farthest N+ point {farthest:.3f} um from a tie, {violations} parts beyond {TIE_DISTANCE} um")
    return violations, TIE_DISTANCE - farthest


def on_region(edge, shapes):
    """Return whether either side of an edge's middle lies in the shapes."""
    dx, dy = edge.dx(), edge.dy()
    length = math.hypot(dx, dy)
    if length == 0:
        return False
    middle = db.Point((edge.p1.x + edge.p2.x) // 2, (edge.p1.y + edge.p2.y) // 2)
    for sign in (1, -1):
        x = middle.x + round(sign * 2 * dy / length)
        y = middle.y - round(sign * 2 * dx / length)
        probe = db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))
        if not (probe & shapes).is_empty():
            return True
    return False


def run_length(pair):
    """Return the length over which the two edges of a pair face each other."""
    first, second = pair.first, pair.second
    length = first.length()
    if length == 0:
        return 0.0
    ux, uy = first.dx() / length, first.dy() / length
    ends = sorted((point.x - first.p1.x) * ux + (point.y - first.p1.y) * uy for point in (second.p1, second.p2))
    return max(0.0, min(length, ends[1]) - max(0.0, ends[0]))


def wide_check(layout, top):
    """Measure the space beside wide lines on each metal; return violations and least margin."""
    dbu = layout.dbu
    violations = 0
    least = None
    for name, layer, width, run, space in WIDE_RULES:
        metal = region(layout, top, layer)
        if metal.is_empty():
            continue
        half = round(width / dbu / 2)
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        pairs = metal.space_check(round((space + SEARCH) / dbu), False, db.Region.Euclidian)
        found = 0
        rule_least = None
        for pair in pairs.each():
            if not (on_region(pair.first, wide) or on_region(pair.second, wide)):
                continue
            if run_length(pair) * dbu <= run:
                continue
            margin = pair.distance() * dbu - space
            if margin < 0:
                found += 1
            rule_least = margin if rule_least is None else min(rule_least, margin)
        if rule_least is not None:
            print(f"rules: {name} wider than {width} um, run above {run} um: {found} spaces below {space} um, "
                  f"least margin {rule_least:.3f} um")
            least = rule_least if least is None else min(least, rule_least)
        violations += found
    if least is None:
        print(f"rules: no wide line has a neighbour within {SEARCH} um of its least space")
        least = SEARCH
    return violations, least


def netlist_cells(path):
    """Return the subcircuit names of a SPICE netlist, in lower case."""
    try:
        text = open(path).read()
    except OSError as error:
        raise RuleError(f"cannot read the netlist {path}: {error}")
    return {line.split()[1].lower() for line in text.splitlines() if line.lower().startswith(".subckt ")}


def main():
    arguments = sys.argv[1:]
    cells = None
    if arguments[:1] == ["--netlist"]:
        if len(arguments) < 2:
            print("usage: rules.py [--netlist SPICE] GDS...")
            return 2
        try:
            cells = netlist_cells(arguments[1])
        except RuleError as error:
            print(f"rules: {error}")
            return 1
        arguments = arguments[2:]
    if not arguments:
        print("usage: rules.py [--netlist SPICE] GDS...")
        return 2
    totals = {"lub_violations": 0, "wide_space_violations": 0}
    least = {"lub_margin_um": None, "wide_space_margin_um": None}
    for path in arguments:
        try:
            layout, top = load(path)
            print(f"rules: {path}, top cell {top.name}")

            # Measure only a layout whose circuit the run simulates
            if cells is not None and top.name.lower() not in cells:
                raise RuleError(f"cell {top.name} is not a subcircuit of the run's netlist")
            tie_violations, tie_margin = tie_check(layout, top)
            wide_violations, wide_margin = wide_check(layout, top)
        except RuleError as error:
            print(f"rules: {error}")
            return 1
        totals["lub_violations"] += tie_violations
        totals["wide_space_violations"] += wide_violations
        for key, value in (("lub_margin_um", tie_margin), ("wide_space_margin_um", wide_margin)):
            least[key] = value if least[key] is None else min(least[key], value)

    # Print the figures over every file
    print(f"lub_violations = {totals['lub_violations']}")
    print(f"lub_margin_um = {least['lub_margin_um']:.3f}")
    print(f"wide_space_violations = {totals['wide_space_violations']}")
    print(f"wide_space_margin_um = {least['wide_space_margin_um']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
