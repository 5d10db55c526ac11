#!/usr/bin/env python3
"""Latch-up and wide-line spacing measurement on an SG13G2 layout."""

import argparse
import math
import sys
from collections import namedtuple
from pathlib import Path

import klayout.db as db

# Layer numbers from the kit's sg13g2.lyp
LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "nSD.block": (7, 21),
    "pSD": (14, 0),
    "IND": (27, 0),
    "NWell": (31, 0),
    "PWell": (46, 0),
    "PWell.block": (46, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LU_B_REACH_UM = 20.0
CIRCLE_POINTS = 256

WideRule = namedtuple("WideRule", "name figure layers width run space")

# The rule document puts the run condition on Metal1 too (M1.e needs a run above
# 1 um), and it gives Metal1 the 10 um rule as M1.f, which is counted with M1.e.
MIDDLE_METALS = ["Metal2", "Metal3", "Metal4", "Metal5"]
WIDE_RULES = [
    WideRule("M1.e", "m1_wide_space_violations", ["Metal1"], 0.30, 1.0, 0.22),
    WideRule("M1.f", "m1_wide_space_violations", ["Metal1"], 10.0, 10.0, 0.60),
    WideRule("Mn.e", "mx_wide_space_violations", MIDDLE_METALS, 0.39, 1.0, 0.24),
    WideRule("Mn.f", "mx_very_wide_space_violations", MIDDLE_METALS, 10.0, 10.0, 0.60),
    WideRule("TM2.bR", "tm2_wide_space_violations", ["TopMetal2"], 5.0, 50.0, 5.0),
]
FIGURES = ["lu_b_violations", "m1_wide_space_violations", "mx_wide_space_violations",
           "mx_very_wide_space_violations", "tm2_wide_space_violations"]

GDS_HEADER = bytes([0x00, 0x06, 0x00, 0x02])

Violation = namedtuple("Violation", "layer rule marker space run")


class LayoutError(Exception):
    """A layout that can't be measured."""


def say(text):
    print(f"rule_check: {text}", flush=True)


def count(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def um(value, dbu):
    return f"{value * dbu:.3f}"


def box_text(box, dbu):
    return f"({um(box.left, dbu)}, {um(box.bottom, dbu)}) to ({um(box.right, dbu)}, {um(box.top, dbu)}) um"


def read_layout(path):
    if not path.is_file():
        raise LayoutError(f"{path} does not exist")
    with path.open("rb") as stream:
        head = stream.read(4)
    if not head:
        raise LayoutError(f"{path} is empty")
    if head != GDS_HEADER:
        raise LayoutError(f"{path} is not a GDS file (it does not begin with a GDS header record)")

    # Catch every exception, because KLayout raises UnicodeDecodeError on some garbled names
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise LayoutError(f"{path} can't be read as GDS: {error}") from error
    return layout


def pick_top(layout, name):
    if name:
        cell = layout.cell(name)
        if cell is None:
            raise LayoutError(f"cell {name} is not in the layout")
        return cell
    tops = [cell.name for cell in layout.top_cells()]
    if not tops:
        raise LayoutError("the layout has no cells")
    if len(tops) > 1:
        raise LayoutError(f"the layout has {len(tops)} top cells ({', '.join(sorted(tops))}), name one with --cell")
    return layout.cell(tops[0])


def region(layout, cell, name):
    layer, datatype = LAYERS[name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    shapes = db.Region(cell.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def circle(radius):
    # Put the points on the circle, so the grown tie never reaches past the radius
    points = []
    for k in range(CIRCLE_POINTS):
        angle = 2 * math.pi * k / CIRCLE_POINTS
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def lu_b(layers, extent, dbu):
    # Derive PWell, nSD, N+Activ and the substrate tie (pSD Activ in PWell) as the
    # rule document's section 4.2 does. A tie counts only if its Activ carries a Cont,
    # which may sit on the N+ side of an abutted tie, because a bare island ties nothing.
    pwell = (db.Region(extent) - (layers["NWell"] + layers["PWell.block"])) + layers["PWell"]
    nsd = (db.Region(extent) - (layers["pSD"] + layers["nSD.block"])) + layers["nSD"]
    activ = layers["Activ"]
    nplus = activ & nsd & pwell
    ties = activ.interacting(layers["Cont"]) & layers["pSD"] & pwell
    nplus.merge()
    ties.merge()
    say(f"LU.b: {count(nplus.count(), 'N+ area')} in PWell, {count(ties.count(), 'contacted substrate tie')}")

    # Grow the ties by a round 20 um and keep the N+ left outside
    reach = ties.minkowski_sum(circle(LU_B_REACH_UM / dbu)) if not ties.is_empty() else db.Region()
    far = nplus - reach
    far.merge()
    return [Violation("Activ", "LU.b", polygon, None, None) for polygon in far.each()]


def strip_beside(start, along, outward, low, high, depth):
    corners = [(low, 0.0), (high, 0.0), (high, depth), (low, depth)]
    return db.Polygon([db.Point(round(start.x + a * along[0] + b * outward[0]),
                                round(start.y + a * along[1] + b * outward[1])) for a, b in corners])


def wide_spacing(metal, rule, layer, dbu, exempt):
    label = rule.name.replace("Mn.", f"M{layer[-1]}.")
    half = round(rule.width / 2 / dbu)
    space = round(rule.space / dbu)
    run = round(rule.run / dbu)

    # Keep the parts wider than the rule's width and their edges on the metal outline
    wide = metal.sized(-half).sized(half) & metal
    outline = wide.edges() & metal.edges()
    index = db.Shapes()
    for polygon in metal.each():
        index.insert(polygon)
    say(f"{layer} {label}: {count(outline.count(), 'edge')} of lines wider than {rule.width:g} um")

    # The run is the length along the wide edge over which the other line lies
    # closer than the space, so a line end or a corner facing it is exempt. A notch
    # inside one polygon counts as a space.
    found = []
    for edge in outline.each():
        start = edge.p1
        length = math.hypot(edge.dx(), edge.dy())
        if length <= run:
            continue
        along = (edge.dx() / length, edge.dy() / length)

        # KLayout keeps the inside of a polygon on the right of its edges
        outward = (-along[1], along[0])
        strip = strip_beside(start, along, outward, 0.0, length, space)
        nearby = db.Region([shape.polygon for shape in index.each_overlapping(strip.bbox())])

        # Measure each piece of metal found in the strip
        for piece in (db.Region(strip) & nearby).each():
            spans = []
            depths = []
            for point in piece.each_point_hull():
                dx = point.x - start.x
                dy = point.y - start.y
                spans.append(dx * along[0] + dy * along[1])
                depths.append(dx * outward[0] + dy * outward[1])
            low = max(0.0, min(spans))
            high = min(length, max(spans))
            gap = min(depths)

            # Skip a piece that touches the edge, which is the same line turning a corner
            if gap < 0.5 or high - low <= run:
                continue
            marker = strip_beside(start, along, outward, low, high, gap)
            if exempt is not None and (db.Region(marker) - exempt).is_empty():
                continue
            found.append(Violation(layer, label, marker, gap, high - low))
    return found


def places(violations):
    """Merge markers that touch, so the two sides of one gap are one place."""
    merged = db.Region([violation.marker for violation in violations])
    merged.merge()
    result = []
    for place in merged.each():
        box = place.bbox()
        members = [violation for violation in violations if violation.marker.bbox().touches(box)]
        result.append((box, members))
    result.sort(key=lambda item: (item[0].left, item[0].bottom))
    return result


def report(violations, dbu):
    total = 0
    for layer in dict.fromkeys(violation.layer for violation in violations):
        for box, members in places([violation for violation in violations if violation.layer == layer]):
            total += 1
            rules = " ".join(sorted({member.rule for member in members}))
            where = box_text(box, dbu)
            if members[0].space is None:
                print(f"  {layer} {rules}: N+ farther than {LU_B_REACH_UM:g} um from a substrate tie, {where}")
            else:
                space = min(member.space for member in members)
                run = max(member.run for member in members)
                print(f"  {layer} {rules}: space {um(space, dbu)} um over a {um(run, dbu)} um run, {where}")
    return total


def check_netlist(path, cell):
    """The netlist must define the measured cell, so that the figures belong to the extracted circuit."""
    if not path.is_file():
        raise LayoutError(f"netlist {path} does not exist")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LayoutError(f"netlist {path} can't be read: {error}") from None
    names = [line.split()[1].lower() for line in text.splitlines()
             if line.split()[:1] and line.split()[0].lower() == ".subckt" and len(line.split()) > 1]
    if cell.lower() not in names:
        raise LayoutError(f"netlist {path} defines no subcircuit {cell}, so it is not this layout's")
    say(f"netlist {path} defines {cell}")


def measure(path, cell_name, netlist=None):
    say(f"reading {path}")
    layout = read_layout(path)
    dbu = layout.dbu
    say(f"{count(layout.cells(), 'cell')}, {count(layout.layers(), 'layer')}, database unit {dbu:g} um")

    # Flatten the top cell
    top = pick_top(layout, cell_name)
    top.flatten(-1, True)
    shape_count = sum(db.Region(top.begin_shapes_rec(index)).count() for index in layout.layer_indexes())
    if shape_count == 0:
        raise LayoutError(f"cell {top.name} holds no drawn shapes")
    margin = round(1.0 / dbu)
    extent = top.bbox().enlarged(margin, margin)
    say(f"top cell {top.name} flattened, {count(shape_count, 'shape')} in {box_text(top.bbox(), dbu)}")
    if netlist is not None:
        check_netlist(netlist, top.name)

    # Read the rule layers, an absent one as empty
    layers = {name: region(layout, top, name) for name in LAYERS}
    present = [name for name in LAYERS if not layers[name].is_empty()]
    say(f"rule layers drawn: {', '.join(present) if present else 'none'}")

    # Measure LU.b
    figures = {"lu_b_violations": report(lu_b(layers, extent, dbu), dbu)}

    # Measure wide-line spacing on the drawn metals
    for figure in FIGURES[1:]:
        violations = []
        for rule in WIDE_RULES:
            if rule.figure != figure:
                continue
            # Leave TM2.bR out inside IND, as the rule document does
            exempt = layers["IND"] if rule.name == "TM2.bR" else None
            for layer in rule.layers:
                if not layers[layer].is_empty():
                    violations += wide_spacing(layers[layer], rule, layer, dbu, exempt)
        figures[figure] = report(violations, dbu)

    for figure in FIGURES:
        print(f"{figure} = {figures[figure]}", flush=True)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-line spacing rules of SG13G2 on a GDS.")
    parser.add_argument("gds", type=Path, help="GDS file")
    parser.add_argument("--cell", help="cell to check, needed when the layout has more than one top cell")
    parser.add_argument("--netlist", type=Path, help="extracted netlist that must define the checked cell")
    args = parser.parse_args(argv)
    try:
        measure(args.gds, args.cell, args.netlist)
    except LayoutError as error:
        print(f"rule_check: error: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        print(f"rule_check: internal error: {type(error).__name__}: {error}", file=sys.stderr)
        return 3
    return 0


if __name__ == "__main__":
    sys.exit(main())
