#!/usr/bin/env python3
#------------------------------------------------------------------------------
# kit_rules.py  LU.b and wide-metal spacing on a GDS
#------------------------------------------------------------------------------
import argparse
import math
import os
import sys

import klayout.db as db

# ------------------------------------------------------------------------------
# kit layers and rules
# ------------------------------------------------------------------------------
# Layer numbers as in the kit's sg13g2.lyp and its DRC layers_def.drc, rule
# values as in sg13g2_tech_default.json.
LAYERS = {
    "Activ":       (1, 0),
    "nSD.block":   (7, 21),
    "pSD":         (14, 0),
    "NWell":       (31, 0),
    "PWell.block": (46, 21),
    "DigiSub":     (60, 0),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "Metal3":      (30, 0),
    "Metal4":      (50, 0),
    "Metal5":      (67, 0),
    "TopMetal2":   (134, 0),
    "IND":         (27, 0),
}

LU_B_REACH = 20.0

# rule, layer, space, width, run (um)
SPACING = [
    ("M1.e",   "Metal1",    0.22, 0.30, 1.0),
    ("M1.f",   "Metal1",    0.60, 10.0, 10.0),
    ("M2.e",   "Metal2",    0.24, 0.39, 1.0),
    ("M2.f",   "Metal2",    0.60, 10.0, 10.0),
    ("M3.e",   "Metal3",    0.24, 0.39, 1.0),
    ("M3.f",   "Metal3",    0.60, 10.0, 10.0),
    ("M4.e",   "Metal4",    0.24, 0.39, 1.0),
    ("M4.f",   "Metal4",    0.60, 10.0, 10.0),
    ("M5.e",   "Metal5",    0.24, 0.39, 1.0),
    ("M5.f",   "Metal5",    0.60, 10.0, 10.0),
    ("TM2.bR", "TopMetal2", 5.0,  5.0,  50.0),
]

# The smallest space is searched out to twice the rule.
SEARCH = 2.0

DISC_SIDES = 256
MAX_STEPS = 64
MAX_LISTED = 200


class CannotRun(Exception):
    pass


# ------------------------------------------------------------------------------
# input
# ------------------------------------------------------------------------------
def load(path, top_name):
    if not os.path.isfile(path):
        raise CannotRun(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CannotRun(f"{path}: unreadable ({error})")

    if top_name:
        cell = layout.cell(top_name)
        if cell is None:
            raise CannotRun(f"{path}: no cell named {top_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise CannotRun(f"{path}: {len(tops)} top cells, name one")
        cell = tops[0]
    return layout, cell


def flat(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def point_um(layout, point):
    return f"({point.x * layout.dbu:.3f}, {point.y * layout.dbu:.3f})"


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------
# N+ area, p-well and tie follow the deck's nact_fet, pwell and ptap. The deck
# flags an N+ shape only when no part of it comes near a tie sized in 0.5 um
# octagon steps. This script measures every point of N+ against a round reach,
# so it is stricter.
def latchup_layers(layout, cell):
    activ = flat(layout, cell, "Activ")
    psd = flat(layout, cell, "pSD")
    nsd_block = flat(layout, cell, "nSD.block")
    digisub = flat(layout, cell, "DigiSub")

    # Cut N+ and ties down directly, without forming the p-well over the
    # whole cell, because that boolean dominates the run on large cells.
    gap = max(1, round(0.001 / layout.dbu))
    no_pwell = (flat(layout, cell, "NWell") + flat(layout, cell, "PWell.block")
                + (digisub - digisub.sized(-gap)))

    n_plus = activ - (psd + nsd_block) - no_pwell
    ties = (activ & psd) - no_pwell
    return n_plus, ties


def disc(radius):
    # Vertices lie on the circle, so the reach is short by at most
    # radius * (1 - cos(pi / 256)), 1.5 nm at 20 um, on the safe side.
    points = []
    for k in range(DISC_SIDES):
        angle = 2 * math.pi * k / DISC_SIDES
        points.append(db.Point(round(radius * math.cos(angle)),
                               round(radius * math.sin(angle))))
    return db.Polygon(points)


def beyond(area, ties, radius, whole=True):
    """Part of area farther than radius (dbu) from every tie.

    Octagons inside and around the circle, then the straight offsets of the
    tie edges, settle most of the area by plain sizing. Only what is left is
    tried against circles on the tie corners. Without whole, any nonempty
    part of the answer may be returned.
    """
    if radius <= 0:
        return area - ties

    # Sized corners of slanted edges can reach past the circle, so only
    # rectilinear ties take the inner octagon and the edge offsets.
    square = ties.rectilinear()
    inner = math.floor(radius * math.cos(math.pi / 8))
    rest = area - square.sized(inner, 1)
    if rest.is_empty():
        return rest

    if not whole:
        outside = rest - ties.sized(radius + 1, 1)
        if not outside.is_empty():
            return outside

    rest = rest - square.sized(radius, 0, 2) - square.sized(0, radius, 2)
    if rest.is_empty():
        return rest

    # Clipping adds corners inside the ties, whose circles reach no further
    # than the true reach. A slanted tie gets the full Minkowski sum.
    window = rest.sized(radius + 2)
    circle = disc(radius)
    corners = (ties.non_rectilinear() & window).minkowski_sum(circle)
    for edge in (square & window).edges().each():
        corners.insert(circle.moved(edge.p1.x, edge.p1.y))
    return rest - corners


def farthest(area, ties, low, high):
    """Smallest reach (dbu) that covers area, known to lie in (low, high]."""
    rest = None
    for _ in range(MAX_STEPS):
        if high - low <= 1:
            if rest is None:
                rest = beyond(area, ties, low, whole=False)
            return high, rest
        middle = (low + high) // 2
        found = beyond(area, ties, middle, whole=False)
        if found.is_empty():
            high = middle
        else:
            low, rest = middle, found
    raise CannotRun("LU.b distance search did not converge")


def latchup(layout, cell):
    n_plus, ties = latchup_layers(layout, cell)
    limit = round(LU_B_REACH / layout.dbu)
    result = {"area": n_plus.area() * layout.dbu ** 2, "ties": ties.count(),
              "worst": None, "count": 0, "violations": []}
    if n_plus.is_empty():
        return result

    if ties.is_empty():
        result["worst"] = math.inf
        result["count"] = n_plus.count()
        for piece in list(n_plus.each())[:MAX_LISTED]:
            result["violations"].append((math.inf, piece.bbox().center()))
        return result

    # global worst
    low, high = 0, limit
    for _ in range(MAX_STEPS):
        if beyond(n_plus, ties, high, whole=False).is_empty():
            break
        low, high = high, 2 * high
    else:
        raise CannotRun("LU.b reach search did not converge")
    worst, _ = farthest(n_plus, ties, low, high)
    result["worst"] = worst * layout.dbu

    # each piece beyond the limit, near ties only
    pieces = list(beyond(n_plus, ties, limit).each())
    result["count"] = len(pieces)
    for piece in pieces[:MAX_LISTED]:
        area = db.Region(piece)
        window = piece.bbox().enlarged(worst + 1, worst + 1)
        local = ties & db.Region(window)
        distance, rest = farthest(area, local, limit, worst)
        result["violations"].append((distance * layout.dbu, rest.bbox().center()))
    result["violations"].sort(key=lambda item: (-item[0], item[1].x, item[1].y))
    return result


# ------------------------------------------------------------------------------
# wide-metal spacing
# ------------------------------------------------------------------------------
# The wide line is taken as the deck does, by opening the metal by half the
# width, and its neighbours by a separation check limited to a projection
# above the run. The check is made transparent, unlike the deck's. Shielded,
# two wide lines facing each other are not reported, because each one's own
# metal edge shields its derived wide edge (seen with KLayout 0.30).
def run_length(pair):
    first, second = pair.first, pair.second
    dx, dy = first.dx(), first.dy()
    length = math.hypot(dx, dy)
    if length == 0:
        return 0.0
    along = [((point.x - first.p1.x) * dx + (point.y - first.p1.y) * dy) / length
             for point in (second.p1, second.p2)]
    return max(0.0, min(max(along), length) - max(min(along), 0.0))


def pairs(metal, wide, space, run):
    found = metal.separation_check(wide, space, False, db.Region.Euclidian,
                                   None, run, None, False)
    unique = {}
    for pair in found.each():
        edges = []
        for edge in (pair.first, pair.second):
            ends = sorted([(edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)])
            edges.append(tuple(ends))
        unique.setdefault(tuple(sorted(edges)), pair)
    return list(unique.values())


def spacing(layout, cell, rule, layer, space, width, run):
    metal = flat(layout, cell, layer)
    wide_source = metal - flat(layout, cell, "IND") if rule == "TM2.bR" else metal
    half = round(width / 2 / layout.dbu)
    wide = wide_source.sized(-half).sized(half)

    limit = round(space / layout.dbu)
    projection = round((run + 0.001) / layout.dbu)
    near = pairs(metal, wide, round(SEARCH * limit), projection)
    smallest = min((pair.distance() for pair in near), default=None)

    violations = []
    for pair in pairs(metal, wide, limit, projection):
        violations.append((pair.distance() * layout.dbu,
                           run_length(pair) * layout.dbu,
                           pair.bbox().center()))
    violations.sort(key=lambda item: (item[0], item[2].x, item[2].y))
    return {"smallest": None if smallest is None else smallest * layout.dbu,
            "violations": violations}


# ------------------------------------------------------------------------------
# report
# ------------------------------------------------------------------------------
def value(number):
    if number is None:
        return "none"
    if math.isinf(number):
        return "inf"
    return f"{number:.3f}"


def key(rule):
    return rule.lower().replace(".", "_")


def measure(path, top_name=None):
    layout, cell = load(path, top_name)
    lines, notes = [f"top_cell = {cell.name}"], []

    lub = latchup(layout, cell)
    lines += [f"lu_b_n_plus_area_um2 = {lub['area']:.3f}",
              f"lu_b_ties = {lub['ties']}",
              f"lu_b_max_distance_um = {value(lub['worst'])}",
              f"lu_b_violations = {lub['count']}"]
    for distance, where in lub["violations"]:
        reach = ("no substrate tie in the cell" if math.isinf(distance)
                 else f"{value(distance)} um from the nearest substrate tie")
        notes.append(f"violation LU.b at {point_um(layout, where)} um: N+ {reach}, "
                     f"limit {LU_B_REACH:g} um")
    if lub["count"] > len(lub["violations"]):
        notes.append(f"violation LU.b: {lub['count'] - len(lub['violations'])} more not listed")
    total = lub["count"]

    for rule, layer, space, width, run in SPACING:
        found = spacing(layout, cell, rule, layer, space, width, run)
        lines += [f"{key(rule)}_min_space_um = {value(found['smallest'])}",
                  f"{key(rule)}_violations = {len(found['violations'])}"]
        for distance, length, where in found["violations"][:MAX_LISTED]:
            notes.append(f"violation {rule} at {point_um(layout, where)} um: "
                         f"space {distance:.3f} um beside {layer} wider than "
                         f"{width:g} um over a run of {length:.3f} um, "
                         f"limit {space:g} um")
        if len(found["violations"]) > MAX_LISTED:
            notes.append(f"violation {rule}: {len(found['violations']) - MAX_LISTED} more not listed")
        total += len(found["violations"])

    lines.append(f"violations = {total}")
    return lines, notes, total


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Measure LU.b and the wide-metal spacing of IHP SG13G2 on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("top", nargs="?")
    args = parser.parse_args(argv)

    try:
        lines, notes, total = measure(args.gds, args.top)
    except (CannotRun, RuntimeError) as error:
        print(f"kit_rules: error: {error}", file=sys.stderr)
        return 2

    print("\n".join(lines + notes))
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
