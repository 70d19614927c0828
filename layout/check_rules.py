#!/usr/bin/env python3
"""Measure LU.b tie distance and the wide-line metal spacing rules on a GDS of the core."""

import argparse
import gzip
import math
import sys
from pathlib import Path

import klayout.db as db

# drawing layers (GDS layer, datatype) as in the kit's layer table
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)

TIE_DISTANCE_UM = 20.0

# Wide-line spacing as (rule, width, parallel run, space) in um. "Wider than" and "run
# more than" are strict, as in the kit's deck. The wide part is an opening by half the
# width, so a line of exactly that width vanishes, and the run must reach the limit plus
# one grid step. The run is the projected length of one facing edge on the other.
M1_RULES = (("M1.e", 0.3, 1.0, 0.22), ("M1.f", 10.0, 10.0, 0.6))


def metal_rules(number):
    return ((f"M{number}.e", 0.39, 1.0, 0.24), (f"M{number}.f", 10.0, 10.0, 0.6))


WIDE_LAYERS = (
    ("metal1", (8, 0), M1_RULES),
    ("metal2", (10, 0), metal_rules(2)),
    ("metal3", (30, 0), metal_rules(3)),
    ("metal4", (50, 0), metal_rules(4)),
    ("metal5", (67, 0), metal_rules(5)),
    ("topmetal2", (134, 0), (("TM2.bR", 5.0, 50.0, 5.0),)),
)

# pairs up to this far beyond the required space count towards the margin
MARGIN_WINDOW_UM = 1.0
NO_PAIR_MARGIN_UM = 1000.0

# Ties are grown with polygon arcs of so many sides per turn. The coarse arcs bracket
# the distance cheaply, the fine ones settle it to about 1 nm at 20 um.
COARSE_SIDES = 32
FINE_SIDES = 512


class CheckError(Exception):
    pass


def note(message):
    print(f"check_rules: {message}", file=sys.stderr)


def note_places(what, places, shown=10):
    for place in places[:shown]:
        note(f"{what}: {place}")
    if len(places) > shown:
        note(f"{what}: {len(places) - shown} more")


# layout loading

def is_gds(path):
    with open(path, "rb") as stream:
        head = stream.read(4)
    if head[:2] == b"\x1f\x8b":
        with gzip.open(path, "rb") as stream:
            try:
                head = stream.read(4)
            except (OSError, EOFError):
                return False
    return head == b"\x00\x06\x00\x02"


def load(path, top_name):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no such file: {path}")
    try:
        gds = is_gds(path)
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error}") from error
    if not gds:
        raise CheckError(f"{path} is not a GDS file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}") from error

    if top_name is not None:
        cell = layout.cell(top_name)
        if cell is None:
            raise CheckError(f"{path} has no cell named {top_name}")
    else:
        tops = list(layout.top_cells())
        if not tops:
            raise CheckError(f"{path} contains no cells")
        if len(tops) > 1:
            names = ", ".join(sorted(top.name for top in tops))
            raise CheckError(f"{path} has {len(tops)} top cells ({names}), pick one with --top")
        cell = tops[0]

    if cell.bbox().empty():
        raise CheckError(f"cell {cell.name} in {path} is empty")
    return layout, cell


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


# LU.b

def slack(sides):
    return 1 / math.cos(math.pi / sides)


def sector(first, last, radius, sides):
    # Part of the disk about the origin from direction first counterclockwise to last.
    # The arc is made of tangent segments, so the polygon covers the true disk there.
    start = math.atan2(first[1], first[0])
    span = (math.atan2(last[1], last[0]) - start) % (2 * math.pi)
    count = max(1, math.ceil(span * sides / (2 * math.pi)))
    step = span / count
    corner = radius / math.cos(step / 2)
    angles = [start + (k + 0.5) * step for k in range(count)]
    points = [(0, 0), (radius * math.cos(start), radius * math.sin(start))]
    points += [(corner * math.cos(angle), corner * math.sin(angle)) for angle in angles]
    points.append((radius * math.cos(start + span), radius * math.sin(start + span)))
    return db.Polygon([db.Point(round(x), round(y)) for x, y in points])


def contours(polygon):
    yield list(polygon.each_point_hull())
    for hole in range(polygon.holes()):
        yield list(polygon.each_point_hole(hole))


def grown(ties, radius, sides):
    # Minkowski sum with a disk, built from a rectangle on every edge and a disk sector
    # on every convex corner. Region.minkowski_sum with a many-sided polygon gives the
    # same shape but is about ten times slower on a full core.
    result = ties.edges().extended(0, 0, round(radius), 0, False)
    result += ties
    sectors = {}
    for polygon in ties.each():
        for points in contours(polygon):
            for index, corner in enumerate(points):
                before = points[index - 1]
                after = points[(index + 1) % len(points)]
                incoming = (corner.x - before.x, corner.y - before.y)
                outgoing = (after.x - corner.x, after.y - corner.y)

                # contours run with the tie on their right, so a right turn is convex
                if incoming[0] * outgoing[1] - incoming[1] * outgoing[0] >= 0:
                    continue
                key = (*(value // math.gcd(*incoming) for value in incoming),
                       *(value // math.gcd(*outgoing) for value in outgoing))
                if key not in sectors:
                    sectors[key] = sector((-key[3], key[2]), (-key[1], key[0]), radius, sides)
                result.insert(sectors[key].moved(corner.x, corner.y))
    return result


def uncovered(region, ties, radius, sides):
    near = ties.interacting(region.sized(math.ceil(radius * slack(sides)) + 1))
    if near.is_empty():
        return region.dup()
    return region - grown(near, radius, sides)


def search(candidates, ties, low, high):
    # A covered test with a polygon disk proves only distance <= radius * slack, so the
    # bracket cannot close below that and the loop stops there. Candidates are cut back
    # with the disk of radius / slack, which lies inside the true circle, so the
    # farthest point always stays among them.
    for sides in (COARSE_SIDES, FINE_SIDES):
        stretch = slack(sides)
        while high - low > max(1.0, 4 * (stretch - 1) * high):
            radius = (low + high) / 2
            if uncovered(candidates, ties, radius, sides).is_empty():
                high = min(high, radius * stretch)
            else:
                low = radius
                candidates = uncovered(candidates, ties, radius / stretch, sides)
    return high


def tie_and_nplus(layout, cell):
    activ = shapes(layout, cell, ACTIV)
    psd = shapes(layout, cell, PSD)
    nsd_block = shapes(layout, cell, NSD_BLOCK)
    digisub = shapes(layout, cell, DIGISUB)

    # PWell is everything outside NWell and PWell:block, as the kit derives it
    digisub_gap = digisub - digisub.sized(-max(1, round(0.001 / layout.dbu)))
    pwell = (db.Region(cell.bbox()) - shapes(layout, cell, NWELL)
             - shapes(layout, cell, PWELL_BLOCK) - digisub_gap)

    ties = (activ & psd) & pwell
    nplus = (activ - (psd + nsd_block)) & pwell
    return ties, nplus


def latchup(layout, cell):
    ties, nplus = tie_and_nplus(layout, cell)
    note(f"LU.b: {nplus.count()} N+ regions in PWell, {ties.count()} pSD-PWell ties")
    if nplus.is_empty():
        note("LU.b: no N+ active in PWell, nothing to measure")
        return 0.0, 0
    if ties.is_empty():
        note("LU.b: no pSD-PWell tie at all, every N+ region is unbounded")
        return math.inf, nplus.count()

    # The kit's deck flags only N+ regions that lie wholly beyond 20 um. We follow the
    # rule text ("any portion") and flag a region once any point of it is beyond.
    dbu = layout.dbu
    limit = TIE_DISTANCE_UM / dbu
    coarse = slack(COARSE_SIDES)
    beyond = uncovered(nplus, ties, limit / coarse, COARSE_SIDES)
    offenders = nplus.overlapping(uncovered(beyond, ties, limit, FINE_SIDES))
    places = [f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}; {box.right * dbu:.3f}, {box.top * dbu:.3f})"
              for box in (polygon.bbox() for polygon in offenders.each())]
    note_places(f"LU.b: N+ region more than {TIE_DISTANCE_UM:g} um from a tie", places)

    if offenders.is_empty():
        return search(nplus, ties, 0.0, limit * slack(FINE_SIDES)) * dbu, 0

    # find an upper bound by doubling, keeping only what lies beyond the lower one
    low, candidates, radius = limit, beyond, 2 * limit
    while not uncovered(candidates, ties, radius, COARSE_SIDES).is_empty():
        low = radius
        candidates = uncovered(candidates, ties, radius / coarse, COARSE_SIDES)
        radius *= 2
    return search(candidates, ties, low, radius * coarse) * dbu, offenders.count()


# wide-line spacing

def wide_pairs(wide, rest, distance, run):
    options = {"min_projection": run + 1,
               "zero_distance_mode": db.Region.NeverIncludeZeroDistance}

    # Checking the whole layer against its own wide part, as the kit's deck does, loses
    # every wide-to-wide pair to shielding. We check wide against wide and wide against
    # the rest instead. Wide against wide cannot see the narrow parts, so a pair that
    # looks across one of them is dropped, and the narrow part makes its own pairs.
    across_wide = wide.space_check(distance, **options).outside(rest)
    across_rest = wide.separation_check(rest, distance, **options)
    return list(across_wide.each()) + list(across_rest.each())


def wide_spacing(layout, cell):
    dbu = layout.dbu
    counts = {}
    margin = math.inf

    inductor = shapes(layout, cell, IND)

    for name, layer, rules in WIDE_LAYERS:
        metal = shapes(layout, cell, layer)
        markers = db.Region()

        for rule, width, run, space in rules:
            # TM2.bR is not checked inside inductors, so IND never makes a line wide
            source = metal - inductor if rule.startswith("TM2") else metal
            half = round(width / 2 / dbu)
            wide = source.sized(-half).sized(half)
            if wide.is_empty():
                continue
            rest = metal - wide
            required = round(space / dbu)
            run_dbu = round(run / dbu)

            for pair in wide_pairs(wide, rest, required + round(MARGIN_WINDOW_UM / dbu), run_dbu):
                margin = min(margin, pair.distance() * dbu - space)

            places = []
            for pair in wide_pairs(wide, rest, required, run_dbu):
                markers.insert(pair.normalized().polygon(0))
                center = pair.bbox().center()
                places.append(f"{pair.distance() * dbu:.3f} um at ({center.x * dbu:.3f}, {center.y * dbu:.3f})")
            note_places(f"{rule}: space under {space:g} um", places)

        counts[name] = markers.merged().count()

    return counts, margin


# figures

def figure(value):
    if isinstance(value, int):
        return str(value)
    if math.isinf(value):
        return "inf"
    return f"{value:.3f}"


def netlist_ports(path, name):
    """Port names of subcircuit `name` in a SPICE netlist, continuation lines included."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error}") from error
    lines = text.replace("\n+", " ").splitlines()
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == name:
            return [field for field in fields[2:] if "=" not in field]
    raise CheckError(f"{path} has no subcircuit {name}")


def labels(layout, cell):
    """Text labels anywhere in the top cell's own shapes."""
    found = set()
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            found.add(shape.text.string)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-line metal spacing rules.")
    parser.add_argument("gds", help="GDS of the drawn core")
    parser.add_argument("--top", help="cell to check (default: the single top cell)")
    parser.add_argument("--netlist", help="netlist whose subcircuit of the top cell's name must "
                        "have every port labelled in the GDS")
    arguments = parser.parse_args(argv)

    try:
        layout, cell = load(arguments.gds, arguments.top)
        if arguments.netlist:
            ports = netlist_ports(arguments.netlist, cell.name)
            missing = sorted(set(ports) - labels(layout, cell))
            if missing:
                raise CheckError(f"ports with no label in {cell.name}: {', '.join(missing)}")
        lub_max, lub_violations = latchup(layout, cell)
        counts, margin = wide_spacing(layout, cell)
    except CheckError as error:
        note(f"error: {error}")
        return 1

    if math.isinf(margin):
        note(f"no wide-line pair within {MARGIN_WINDOW_UM:g} um of its required space")
        margin = NO_PAIR_MARGIN_UM

    figures = [("lub_max_um", lub_max), ("lub_violations", lub_violations)]
    if arguments.netlist:
        figures.append(("labelled_ports", len(ports)))
    figures += [(f"{name}_wide_space_violations", count) for name, count in counts.items()]
    figures += [("wide_space_violations", sum(counts.values())),
                ("wide_space_min_margin_um", margin)]
    print("\n".join(f"{name} = {figure(value)}" for name, value in figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
