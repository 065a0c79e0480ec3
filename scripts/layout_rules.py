#!/usr/bin/env python3
# Layout rule check

import argparse
import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

# Rule table, lengths in um. A wide-metal rule applies where a line wider
# than the width runs beside a line for more than the run. "{}" in a name
# stands for the metal number.
LATCHUP_RULE = ("LU.b", 20.0)
SPACING_RULES = (
    # name, layers, width above, run above, space at least
    ("M1.e", ("Metal1",), 0.3, 1.0, 0.22),
    ("M{}.e", ("Metal2", "Metal3", "Metal4", "Metal5"), 0.39, 1.0, 0.24),
    ("M{}.f", ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"), 10.0, 10.0, 0.6),
    ("TM2.bR", ("TopMetal2",), 5.0, 50.0, 5.0),
)

# Spaces up to this multiple of the limit are searched for the worst value
SEARCH_RANGE = 2.0

# Kit layer names, looked up in the kit's KLayout layer properties
LAYER_NAMES = {
    "Activ": "Activ.drawing",
    "pSD": "pSD.drawing",
    "nSD.block": "nSD.block",
    "NWell": "NWell.drawing",
    "PWell.block": "PWell.block",
    "Metal1": "Metal1.drawing",
    "Metal2": "Metal2.drawing",
    "Metal3": "Metal3.drawing",
    "Metal4": "Metal4.drawing",
    "Metal5": "Metal5.drawing",
    "TopMetal2": "TopMetal2.drawing",
    "IND": "IND.drawing",
}
LAYER_FILE = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

LATCHUP_LABEL = "distance to the nearest tie"
SPACING_LABEL = "space"


class CheckError(Exception):
    pass


def progress(message):
    print(f"layout_rules: {message}", file=sys.stderr, flush=True)


def kit_layers():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise CheckError("PDK_ROOT is not set, so the kit's layer numbers cannot be read")
    path = os.path.join(root, LAYER_FILE)
    if not os.path.isfile(path):
        raise CheckError(f"no layer properties file {path}")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise CheckError(f"cannot read {path}: {error}")

    # Map every named entry with a layer/datatype source
    found = {}
    for entry in tree.iter("properties"):
        name = entry.findtext("name")
        match = re.match(r"\s*(\d+)/(\d+)", entry.findtext("source") or "")
        if name and match:
            found[name.strip()] = (int(match.group(1)), int(match.group(2)))

    layers = {}
    for key, name in LAYER_NAMES.items():
        if name not in found:
            raise CheckError(f"{path} has no layer {name}")
        layers[key] = found[name]
    return layers


def read_layout(path, top_name):
    if not os.path.isfile(path):
        raise CheckError(f"no such file {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {str(error).strip()}")

    # Pick the top cell
    if top_name is not None:
        top = layout.cell(top_name)
        if top is None:
            raise CheckError(f"{path} has no cell {top_name}")
    else:
        tops = layout.top_cells()
        if not tops:
            raise CheckError(f"{path} holds no cell")
        if len(tops) > 1:
            names = ", ".join(sorted(cell.name for cell in tops))
            raise CheckError(f"{path} has several top cells ({names}), so --top must name one")
        top = tops[0]
    if top.bbox().empty():
        raise CheckError(f"cell {top.name} in {path} is empty")
    return layout, top


def flat_regions(layout, top, layers):
    regions = {}
    for key, (number, datatype) in layers.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            regions[key] = db.Region()
        else:
            regions[key] = db.Region(top.begin_shapes_rec(index)).merged()
    if all(region.is_empty() for region in regions.values()):
        raise CheckError(f"cell {top.name} has no shapes on the checked layers")
    return regions


def latchup_areas(regions, extent):
    """N+ area in PWell and pSD-PWell ties.

    Follows the kit's DRC deck (ihp-sg13g2.drc, general derivations): PWell
    is the layout extent outside NWell and PWell:block, N+ is Activ outside
    pSD and nSD:block, and a tie is Activ inside pSD, both within PWell.
    The deck also cuts PWell along the DigiSub outline, which moves no
    distance and is left out here.
    """
    pwell = db.Region(extent) - regions["NWell"] - regions["PWell.block"]
    nplus = regions["Activ"] - (regions["pSD"] + regions["nSD.block"])
    pplus = regions["Activ"] & regions["pSD"]
    return nplus & pwell, pplus & pwell


def grown(region, radius):
    # Grow by an inscribed polygon of the circle, fine enough that its flats
    # fall short of the radius by less than one database unit. The point
    # count is a multiple of 4 so that axis directions are exact.
    if radius <= 0:
        return region.dup()
    count = 4 * max(2, math.ceil(math.pi / math.acos(1.0 - 1.0 / max(radius, 2)) / 4))
    points = [db.Point(round(radius * math.cos(2.0 * math.pi * k / count)),
                       round(radius * math.sin(2.0 * math.pi * k / count)))
              for k in range(count)]
    return region.minkowski_sum(db.Polygon(points)).merged()


def farthest(area, ties, low, high):
    # Bisect for the smallest radius around the ties that covers the area,
    # given that low leaves part of it bare and high covers it. Only ties
    # within the radius of the area's box can take part.
    while high - low > 1:
        middle = (low + high) // 2
        near = ties & db.Region(area.bbox().enlarged(middle, middle))
        if (area - grown(near, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high


def upper_bound(area, ties):
    # Take the tie vertex nearest the area's centre, and the farthest corner
    # of the area's box from it
    box = area.bbox()
    centre = box.center()
    vertex = min((point for polygon in ties.each() for point in polygon.each_point_hull()),
                 key=lambda point: point.distance(centre))
    corners = (box.p1, box.p2, db.Point(box.left, box.top), db.Point(box.right, box.bottom))
    return math.ceil(max(vertex.distance(corner) for corner in corners)) + 1


def check_latchup(regions, extent, dbu):
    """LU.b: every part of N+ in PWell within the distance of a tie.

    The kit's deck flags an N+ shape only when no part of it comes near a
    tie. This check takes the rule text as written and flags every part of
    N+ that lies farther than the distance from every tie, measured as a
    Euclidean distance.
    """
    name, distance = LATCHUP_RULE
    limit = round(distance / dbu)
    nplus, ties = latchup_areas(regions, extent)
    if nplus.is_empty():
        return name, [], None, LATCHUP_LABEL

    # Find the bare N+ parts and how far each reaches
    if ties.is_empty():
        violations = [(polygon.bbox().center(), math.inf) for polygon in nplus.each()]
        return name, violations, math.inf, LATCHUP_LABEL
    bare = nplus - grown(ties, limit)
    violations = []
    for polygon in bare.each():
        part = db.Region(polygon)
        reach = farthest(part, ties, limit, upper_bound(part, ties))
        violations.append((polygon.bbox().center(), reach * dbu))
    if violations:
        return name, violations, max(reach for _, reach in violations), LATCHUP_LABEL
    return name, [], farthest(nplus, ties, 0, limit) * dbu, LATCHUP_LABEL


def space_pairs(metal, wide, space, run):
    # Measure without shielding, because a line's own edges shield a wide
    # neighbour from it when both lines are wide, and no pair is reported
    return metal.separation_check(wide, space, False, db.Region.Euclidian, None, run + 1, None, False)


def check_spacing(name, metal, wide_source, width, run, space, dbu):
    """Space beside a wide line over a parallel run.

    Follows the kit's DRC deck (5_16_metal1.drc, 5_17_metaln.drc,
    5_25_topmetal2.drc): the wide part is what survives shrinking and
    regrowing by half the width, so only lines wider than the width remain,
    and it is checked against the whole layer, counting edge pairs whose
    projection on each other is longer than the run.
    """
    half = round(width / dbu / 2)
    wide = wide_source.sized(-half).sized(half) & wide_source
    run_dbu = round(run / dbu)
    limit = round(space / dbu)
    if wide.is_empty():
        return name, [], None, SPACING_LABEL

    # Group edge pairs of one gap, seen from either line, into one marker
    pairs = space_pairs(metal, wide, limit, run_dbu)
    markers = pairs.polygons(1).merged()
    violations = []
    for marker in markers.each():
        closest = min(pair.distance() for pair in pairs.interacting(db.Region(marker)).each())
        violations.append((marker.bbox().center(), closest * dbu))
    if violations:
        return name, violations, min(gap for _, gap in violations), SPACING_LABEL

    # Report the closest qualifying space within the search range
    nearby = space_pairs(metal, wide, round(SEARCH_RANGE * limit), run_dbu)
    if nearby.is_empty():
        return name, [], None, SPACING_LABEL
    return name, [], min(pair.distance() for pair in nearby.each()) * dbu, SPACING_LABEL


def format_value(value):
    if value is None:
        return "none"
    if math.isinf(value):
        return "inf"
    return f"{value:.3f}"


def main():
    parser = argparse.ArgumentParser(
        description="Check LU.b and the wide-metal spacing rules on a GDS file.",
        epilog="worst_um is the largest distance from N+ to a tie for LU.b and the smallest "
               f"space found up to {SEARCH_RANGE:g} times the limit for a spacing rule, and none "
               "when there was nothing to measure. The exit code is 1 on a violation and 2 when "
               "the check cannot run.")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell (needed when the file has several)")
    arguments = parser.parse_args()

    try:
        layers = kit_layers()
        progress(f"reading {arguments.gds}")
        layout, top = read_layout(arguments.gds, arguments.top)
        dbu = layout.dbu
        progress(f"flattening {top.name}")
        regions = flat_regions(layout, top, layers)
    except CheckError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 2

    # Run every rule
    results = []
    progress(f"checking {LATCHUP_RULE[0]}")
    results.append(check_latchup(regions, top.bbox(), dbu))
    for pattern, layer_keys, width, run, space in SPACING_RULES:
        for key in layer_keys:
            name = pattern.format(key[-1])
            progress(f"checking {name}")
            # Leave inductors out of wide TopMetal2, as the kit's deck does
            wide_source = regions[key] - regions["IND"] if key == "TopMetal2" else regions[key]
            results.append(check_spacing(name, regions[key], wide_source, width, run, space, dbu))

    # Print one line a rule and one a violation
    total = 0
    for name, violations, worst, label in results:
        print(f"{name} violations = {len(violations)} worst_um = {format_value(worst)}")
        for centre, value in violations:
            print(f"  {name} at ({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) um: "
                  f"{label} = {format_value(value)} um")
        total += len(violations)
    if total:
        progress(f"{total} violations in {top.name}")
        return 1
    progress(f"no violations in {top.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
