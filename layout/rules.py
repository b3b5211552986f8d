#!/usr/bin/env python3
import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

LAYER_MAP = Path("ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
LAYERS = ("Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing", "PWell.block",
          "Cont.drawing", "IND.drawing", "Metal1.drawing", "Metal2.drawing", "Metal3.drawing",
          "Metal4.drawing", "Metal5.drawing", "TopMetal1.drawing", "TopMetal2.drawing")
METALS = [name for name in LAYERS if "Metal" in name]
GDS_HEADER = b"\x00\x06\x00\x02"  # HEADER record, the first of every GDS stream

LU_B_UM = 20.0
CIRCLE_POINTS = 256
WORST_STEP_DBU = 2

# Rule, layer, space, width, run: a line wider than width, facing metal over a run above run,
# needs at least space (kit deck rules M1.e, M1.f, Mn.e, Mn.f, TM2.bR).
WIDE_RULES = [("M1.e", "Metal1", 0.22, 0.3, 1.0), ("M1.f", "Metal1", 0.6, 10.0, 10.0)]
WIDE_RULES += [(f"M{n}.{rule}", f"Metal{n}", space, width, run) for rule, space, width, run
               in (("e", 0.24, 0.39, 1.0), ("f", 0.6, 10.0, 10.0)) for n in range(2, 6)]
WIDE_RULES += [("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0)]


class RuleError(Exception):
    pass


# READING

def layer_numbers():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set, so the kit's layer map cannot be found")
    path = Path(root) / LAYER_MAP
    try:
        entries = ElementTree.parse(path).getroot().iter("properties")
    except (OSError, ElementTree.ParseError) as error:
        raise RuleError(f"{path}: cannot read the layer map ({error})") from None
    numbers = {}
    for entry in entries:
        name, source = entry.findtext("name"), entry.findtext("source") or ""
        if name in LAYERS:
            layer, datatype = source.split("@")[0].split("/")
            numbers[name] = int(layer), int(datatype)
    missing = [name for name in LAYERS if name not in numbers]
    if missing:
        raise RuleError(f"{path}: no layer {', '.join(missing)}")
    return numbers


def read_cell(path, name):
    try:
        with open(path, "rb") as stream:
            header = stream.read(4)
    except OSError as error:
        raise RuleError(f"{path}: cannot read ({error.strerror})") from None
    if header != GDS_HEADER:
        raise RuleError(f"{path}: not a GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable GDS ({error})") from None
    if name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RuleError(f"{path}: {len(tops)} top cells; name one with --cell")
        return layout, tops[0]
    if not layout.has_cell(name):
        raise RuleError(f"{path}: no cell {name}")
    return layout, layout.cell(name)


def flat_shapes(layout, cell, numbers):
    shapes = {}
    for name in LAYERS:
        index = layout.find_layer(*numbers[name])
        shapes[name] = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    if shapes["Activ.drawing"].is_empty():
        raise RuleError(f"cell {cell.name}: no Activ")
    if all(shapes[name].is_empty() for name in METALS):
        raise RuleError(f"cell {cell.name}: no metal")
    return shapes


# LATCH-UP: EVERY PART OF N+ ACTIV IN PWELL WITHIN 20 UM OF A SUBSTRATE TIE

def disc(radius):
    # Regular polygon with its corners on the circle: it lies inside the circle and reaches
    # within radius * (1 - cos(pi / n)) of it, 1.5 nm at 20 um, plus 0.7 nm of rounding.
    steps = [2 * math.pi * k / CIRCLE_POINTS for k in range(CIRCLE_POINTS)]
    return db.Polygon([db.Point(round(radius * math.cos(a)), round(radius * math.sin(a)))
                       for a in steps])


def beyond(nplus, ties, radius):
    return nplus - ties.minkowski_sum(disc(radius))


def latchup(shapes, dbu):
    # Kit deck rule LU.b and its layers: nactiv = Activ not (pSD or nSD.block), pwell = not
    # (NWell or PWell.block) (its 1 nm DigiSub outline cut is left out), nact_fet = nactiv and
    # pwell, ptap = Activ and pSD and pwell. A tie must also carry a Cont: P+ Activ without
    # one ties nothing, and LU.d1 bounds how far a tie's Activ extends beyond its Cont. The
    # deck flags only N+ areas that its octagon-grown ties miss entirely; here every part counts.
    outside = shapes["NWell.drawing"] + shapes["PWell.block"]
    activ, psd = shapes["Activ.drawing"], shapes["pSD.drawing"]
    nplus = activ - psd - shapes["nSD.block"] - outside
    ties = ((activ & psd) - outside).interacting(shapes["Cont.drawing"])
    if nplus.is_empty():
        return [], 0.0
    if ties.is_empty():
        raise RuleError("N+ Activ in PWell but no substrate tie: LU.b cannot be measured")
    ties = ties.decompose_convex_to_region()  # the sum of convex parts is faster, and the same
    ties.merged_semantics = False

    # Pieces left beyond the tie areas grown by a disc of 20 um are violations: each point of
    # one is farther than 20 um - 3 nm from every tie, and every other point lies within
    # 20 um + 1 nm. The worst distance is the smallest disc that covers all N+ Activ, found by
    # bisection on the same side of 20 um as the verdict.
    limit = round(LU_B_UM / dbu)
    pieces = list(beyond(nplus, ties, limit).each())
    extent = (nplus + ties).bbox()
    diagonal = math.ceil(math.hypot(extent.width(), extent.height()))
    low, high = (limit, 2 * diagonal) if pieces else (0, limit)
    while high - low > WORST_STEP_DBU:
        middle = (low + high) // 2
        low, high = (low, middle) if beyond(nplus, ties, middle).is_empty() else (middle, high)
    for piece in pieces:
        box = piece.bbox().to_dtype(dbu)
        print(f"LU.b: N+ Activ farther than {LU_B_UM:g} um from a substrate tie at {box} um",
              file=sys.stderr)
    return pieces, high * dbu


# WIDE-LINE SPACING

def wide_space(shapes, dbu, rule):
    # Kit deck form: metal.sep(wide, space, projection_limits(run + 1 dbu, nil)), wide being the
    # metal opened by half the width (TopMetal2 outside IND). The deck's sep is shielded, so a
    # wide line's own metal edge hides it from another wide line; here shielding is off. With
    # the minimum widths and spaces met, no other feature fits inside a rule's space anyway.
    name, layer, space, width, run = rule
    metal = shapes[f"{layer}.drawing"]
    half = round(width / 2 / dbu)
    wide = metal - shapes["IND.drawing"] if name == "TM2.bR" else metal
    wide = wide.sized(-half).sized(half)
    pairs = metal.separation_check(wide, round(space / dbu), metrics=db.Metrics.Projection,
                                   min_projection=round(run / dbu) + 1, shielded=False)

    # A gap between two wide lines comes once from each side: one marker per gap.
    markers = list(pairs.polygons().merged().each())
    for marker in markers:
        near = min(pair.distance() for pair in pairs.each() if pair.bbox().inside(marker.bbox()))
        print(f"{name}: {near * dbu:.3f} um space beside a {layer} line wider than {width:g} um"
              f" over a run above {run:g} um, needs {space:g} um, at"
              f" {marker.bbox().to_dtype(dbu)} um", file=sys.stderr)
    return len(markers)


# SCRIPT FRAME

def measure(path, cell_name):
    numbers = layer_numbers()
    layout, cell = read_cell(path, cell_name)
    dbu = layout.dbu
    shapes = flat_shapes(layout, cell, numbers)

    pieces, worst = latchup(shapes, dbu)
    lines = [f"lu_b_violations = {len(pieces)}", f"lu_b_worst_um = {worst:.2f}"]
    total = 0
    for rule in WIDE_RULES:
        count = wide_space(shapes, dbu, rule)
        lines.append(f"{rule[0].lower().replace('.', '_')}_violations = {count}")
        total += count
    lines.append(f"wide_space_violations = {total}")
    return lines, len(pieces) + total == 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-line spacing rules.")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to check (default: the single top cell)")
    args = parser.parse_args(argv)
    try:
        lines, clean = measure(args.gds, args.cell)
    except RuleError as error:
        print(f"rules.py: {error}", file=sys.stderr)
        return 2

    # Figures are printed only once every one of them is known.
    for line in lines:
        print(line)
    return 0 if clean else 1


if __name__ == "__main__":
    sys.exit(main())
