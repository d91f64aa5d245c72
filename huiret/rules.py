# ==============================================================================
# rules.py : latch-up and wide-metal spacing checks on a GDS
# ==============================================================================

import argparse
import dataclasses
import math
import pathlib
import sys

import klayout.db as db


class RuleError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Violation:
    rule: str
    layer: str
    x: float
    y: float
    value: float
    run: float | None = None

    def __str__(self):
        text = f"{self.rule} {self.layer} at ({self.x:.3f}, {self.y:.3f}) um: {self.value:.3f} um"
        if self.run is not None:
            text += f" over {self.run:.3f} um"
        return text


# ------------------------------------------------------------------------------
# Layers and limits
# ------------------------------------------------------------------------------

ACTIV       = (1, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
NWELL       = (31, 0)
CONT        = (6, 0)

METALS = {
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Metal3":    (30, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal2": (134, 0),
}

TIE_REACH = 20.0

# rule, layers, wider than, run above, least space (um)
WIDE_RULES = [
    ("M1.e",   ["Metal1"],                                0.30,  1.0,  0.22),
    ("M1.f",   ["Metal1"],                               10.00, 10.0,  0.60),
    ("Mn.e",   ["Metal2", "Metal3", "Metal4", "Metal5"],  0.39,  1.0,  0.24),
    ("Mn.f",   ["Metal2", "Metal3", "Metal4", "Metal5"], 10.00, 10.0,  0.60),
    ("TM2.bR", ["TopMetal2"],                             5.00, 50.0,  5.00),
]

# 512 sides keep the inscribed circle within 0.4 nm of 20 um.
CIRCLE_SIDES = 512


# ------------------------------------------------------------------------------
# Layout input
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Design:
    layout: db.Layout
    cell: db.Cell


def open_layout(path, top):
    """Read a layout and return it with its top cell, or raise RuleError."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: file missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: not readable ({error})") from None
    cell = layout.cell(top)
    if cell is None:
        raise RuleError(f"{path}: no cell {top}")
    return Design(layout, cell)


def region(design, layer):
    index = design.layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(design.cell.begin_shapes_rec(index)).merged()


def to_dbu(design, value):
    """Length in database units, which must fall on the layout's grid."""
    units = value / design.layout.dbu
    if abs(units - round(units)) > 1e-6:
        raise RuleError(f"{value} um is off the layout grid of {design.layout.dbu} um")
    return round(units)


# ------------------------------------------------------------------------------
# LU.b: N+ active to substrate tie
# ------------------------------------------------------------------------------

# N+ active is Activ under neither pSD nor nSD.block. A substrate tie is P+
# Activ (Activ under pSD) outside NWell that holds at least one contact, so an
# uncontacted P+ island does not count. Only the parts of N+ outside NWell are
# checked. Every tie is grown by a 512-sided circle of 20 um, and whatever N+
# remains uncovered breaks the rule.

def _circle(radius):
    points = []
    for step in range(CIRCLE_SIDES):
        angle = 2 * math.pi * step / CIRCLE_SIDES
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def _segment_distance(px, py, x1, y1, x2, y2):
    dx, dy = x2 - x1, y2 - y1
    length = dx * dx + dy * dy
    t = 0.0 if length == 0 else max(0.0, min(1.0, ((px - x1) * dx + (py - y1) * dy) / length))
    return math.hypot(px - x1 - t * dx, py - y1 - t * dy)


def _tie_distance(point, ties):
    """Distance to the nearest tie's outline, for a point outside every tie."""
    best = math.inf
    for tie in ties:
        for edge in tie.each_edge():
            best = min(best, _segment_distance(point.x, point.y, edge.p1.x, edge.p1.y,
                                               edge.p2.x, edge.p2.y))
    return best


def lu_b(design):
    activ = region(design, ACTIV)
    if activ.is_empty():
        raise RuleError(f"{design.cell.name}: no Activ ({ACTIV[0]}/{ACTIV[1]})")
    psd = region(design, PSD)
    nwell = region(design, NWELL)

    nplus = (activ - psd - region(design, NSD_BLOCK) - nwell).merged()
    ties = ((activ & psd) - nwell).merged().overlapping(region(design, CONT))
    reach = ties.minkowski_sum(_circle(to_dbu(design, TIE_REACH))).merged()
    tie_shapes = list(ties.each())

    # The worst distance is taken over the corners of the uncovered part. It
    # can read low where the farthest point lies between two ties, but the
    # pass or fail comes from the covering itself.
    dbu = design.layout.dbu
    violations = []
    for area in nplus.each():
        uncovered = db.Region(area) - reach
        if uncovered.is_empty():
            continue
        worst, where = -1.0, None
        for piece in uncovered.each():
            for point in piece.each_point_hull():
                distance = _tie_distance(point, tie_shapes)
                if distance > worst:
                    worst, where = distance, point
        violations.append(Violation("LU.b", "Activ", where.x * dbu, where.y * dbu, worst * dbu))
    return violations


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------

# The wide part of a line is what survives shrinking by half the width limit
# and growing back. Its edges are checked against every edge of the layer
# facing them closer than the space (projection metric). The run is the
# longest stretch of the two edges' common projection that no third shape
# blocks, and it must exceed the run limit.

def _run_interval(pair):
    """Common projection of the two edges on the first, in dbu from its start."""
    first, second = pair.first, pair.second
    length = first.length()
    ux, uy = (first.p2.x - first.p1.x) / length, (first.p2.y - first.p1.y) / length

    def along(point):
        return (point.x - first.p1.x) * ux + (point.y - first.p1.y) * uy

    start = max(0.0, min(along(second.p1), along(second.p2)))
    end = min(length, max(along(second.p1), along(second.p2)))
    return start, end, along


def _visible_run(pair, metal):
    """Longest unblocked stretch of a pair's common run, as (start, end)."""
    start, end, along = _run_interval(pair)
    blocked = []
    for blocker in (db.Region(pair.polygon(0)) & metal).each():
        positions = [along(point) for point in blocker.each_point_hull()]
        blocked.append((min(positions), max(positions)))

    best = (start, start)
    cursor = start
    for low, high in sorted(blocked) + [(end, end)]:
        if low > cursor and min(low, end) - cursor > best[1] - best[0]:
            best = (cursor, min(low, end))
        cursor = max(cursor, high)
        if cursor >= end:
            break
    return best


def _marker(pair, stretch):
    """Box between the two edges over the visible stretch."""
    first = pair.first
    length = first.length()
    ux, uy = (first.p2.x - first.p1.x) / length, (first.p2.y - first.p1.y) / length
    ends = [db.Point(round(first.p1.x + ux * s), round(first.p1.y + uy * s)) for s in stretch]
    side = pair.second
    shift = [_nearest_on_line(point, side) for point in ends]
    return db.Polygon([ends[0], ends[1], shift[1], shift[0]])


def _nearest_on_line(point, edge):
    dx, dy = edge.p2.x - edge.p1.x, edge.p2.y - edge.p1.y
    t = ((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / (dx * dx + dy * dy)
    return db.Point(round(edge.p1.x + t * dx), round(edge.p1.y + t * dy))


def wide_spacing(design):
    metals = {name: region(design, layer) for name, layer in METALS.items()}
    if all(shapes.is_empty() for shapes in metals.values()):
        listed = ", ".join(f"{name} {layer[0]}/{layer[1]}" for name, layer in METALS.items())
        raise RuleError(f"{design.cell.name}: no shapes on any checked metal ({listed})")

    dbu = design.layout.dbu
    violations = []
    for rule, layers, width, run, space in WIDE_RULES:
        half = to_dbu(design, width / 2)
        least = to_dbu(design, space)
        longest = to_dbu(design, run)
        for name in layers:
            metal = metals[name]
            wide = metal.sized(-half).sized(half)
            if wide.is_empty():
                continue

            # Shielding is off because the wide part coincides with its own
            # line, which would hide every pair. Blocking by third shapes is
            # done in _visible_run instead.
            pairs = wide.separation_check(metal, least, False, db.Region.Projection,
                                          None, None, None, False)
            found = []
            for pair in pairs.each():
                stretch = _visible_run(pair, metal)
                if stretch[1] - stretch[0] > longest:
                    found.append((_marker(pair, stretch), pair.distance(), stretch[1] - stretch[0]))

            # A gap between two wide parts is found from both sides, so a
            # marker that overlaps one already kept is dropped.
            kept = []
            for marker, gap, length in found:
                if any(not (db.Region(marker) & db.Region(other)).is_empty() for other, _, _ in kept):
                    continue
                kept.append((marker, gap, length))
                centre = marker.bbox().center()
                violations.append(Violation(rule, name, centre.x * dbu, centre.y * dbu,
                                            gap * dbu, length * dbu))
    return violations


# ------------------------------------------------------------------------------
# Entry points
# ------------------------------------------------------------------------------

def lu_b_violations(path, top):
    return lu_b(open_layout(path, top))


def wide_spacing_violations(path, top):
    return wide_spacing(open_layout(path, top))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m huiret.rules",
                                     description="LU.b and wide-metal spacing on GDS files; "
                                                 "each file's top cell is named after the file")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--fail", action="store_true", help="exit 2 when any rule is broken")
    arguments = parser.parse_args(argv)

    latchup, spacing = [], []
    try:
        for path in arguments.gds:
            design = open_layout(path, pathlib.Path(path).stem)
            latchup += [(path, violation) for violation in lu_b(design)]
            spacing += [(path, violation) for violation in wide_spacing(design)]
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1

    for path, violation in latchup + spacing:
        print(f"{path}: {violation}", file=sys.stderr)
    print(f"lu_b_violations = {len(latchup)}")
    print(f"wide_spacing_violations = {len(spacing)}")
    return 2 if arguments.fail and (latchup or spacing) else 0


if __name__ == "__main__":
    sys.exit(main())
