#!/usr/bin/env python3
import argparse
import math
import sys
from collections import namedtuple

import klayout.db as db

# layers (layer, datatype), as in the kit's rule_decks/layers_def.drc
ACTIV = (1, 0)
CONT = (6, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
GATPOLY = (5, 0)
VIAS = {
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Via3": (49, 0),
    "Via4": (66, 0),
    "TopVia2": (133, 0),
}
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# limits in um, named after the kit's rules (rule_decks/sg13g2_tech_default.json)
LU_B = 20.0  # max. distance from any part of N+ Activ outside NWell to a ptap
M1_E, M1_E_W, M1_E_CR = 0.22, 0.30, 1.0  # space, beside a line wider than, run more than
M1_F, M1_F_W, M1_F_CR = 0.60, 10.0, 10.0
MN_E, MN_E_W, MN_E_CR = 0.24, 0.39, 1.0  # Metal2 to Metal5
MN_F, MN_F_W, MN_F_CR = 0.60, 10.0, 10.0
TM2_BR, TM2_BR_W, TM2_BR_CR = 5.0, 5.0, 50.0

# rule, layer, min. space, line wider than, parallel run more than
WIDE_RULES = [("M1.e", "Metal1", M1_E, M1_E_W, M1_E_CR), ("M1.f", "Metal1", M1_F, M1_F_W, M1_F_CR)]
for n in (2, 3, 4, 5):
    WIDE_RULES += [(f"M{n}.e", f"Metal{n}", MN_E, MN_E_W, MN_E_CR),
                   (f"M{n}.f", f"Metal{n}", MN_F, MN_F_W, MN_F_CR)]
WIDE_RULES.append(("TM2.bR", "TopMetal2", TM2_BR, TM2_BR_W, TM2_BR_CR))
RULES = ["LU.b"] + [rule[0] for rule in WIDE_RULES]

GDS_HEADER = b"\x00\x06\x00\x02"  # the HEADER record every GDSII stream starts with
CIRCLE_POINTS = 128  # the tie's 20 um reach, as a polygon inscribed in the circle

Violation = namedtuple("Violation", "rule layer x y value text")


class RulesError(Exception):
    pass


def load(path, cell_name=None):
    """The layout and its top cell; RulesError when either is missing or unreadable."""
    try:
        with open(path, "rb") as stream:
            header = stream.read(4)
    except OSError as error:
        raise RulesError(f"cannot read {path}: {error.strerror}")
    if header != GDS_HEADER:
        raise RulesError(f"{path} is not a GDS file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RulesError(f"cannot read {path}: {error}")
    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RulesError(f"{path} has no cell {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = " ".join(top.name for top in tops) or "none"
        raise RulesError(f"{path} needs a cell name, its top cells are: {names}")
    return layout, tops[0]


def flat(layout, cell, layer):
    """The shapes of one layer below cell, flattened and merged."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def missing_layers(layout, cell):
    """Measured layers that the GDS lacks although other layers show they were drawn.

    A metal must be there when a via or contact lands on it from below or above, and Activ when
    a Cont lies off GatPoly. A block without TopMetal2 and TopVia2 simply does not use it.
    """
    def drawn(layer):
        return not flat(layout, cell, layer).is_empty()

    needs = {
        "Activ": not (flat(layout, cell, CONT) - flat(layout, cell, GATPOLY)).is_empty(),
        "Metal1": drawn(CONT) or drawn(VIAS["Via1"]),
        "Metal2": drawn(VIAS["Via1"]) or drawn(VIAS["Via2"]),
        "Metal3": drawn(VIAS["Via2"]) or drawn(VIAS["Via3"]),
        "Metal4": drawn(VIAS["Via3"]) or drawn(VIAS["Via4"]),
        "Metal5": drawn(VIAS["Via4"]),
        "TopMetal2": drawn(VIAS["TopVia2"]),
    }
    layers = dict(METALS, Activ=ACTIV)
    return [name for name, needed in needs.items() if needed and not drawn(layers[name])]


def lu_b(layout, cell):
    """LU.b: the parts of N+ Activ in PWell that lie more than LU_B from every ptap.

    As in the kit's deck, N+ Activ is Activ under nSD or under neither pSD nor
    nSD:block, PWell is where neither NWell nor PWell:block is, and a ptap is
    Activ under pSD (not nSD) in PWell; here it must also overlap a Cont.
    """
    dbu = layout.dbu
    activ, cont, nsd, psd = (flat(layout, cell, layer) for layer in (ACTIV, CONT, NSD, PSD))
    nsd_block, nwell, pwell_block = (flat(layout, cell, layer) for layer in (NSD_BLOCK, NWELL, PWELL_BLOCK))
    no_pwell = nwell | pwell_block
    nplus = ((activ & nsd) | (activ - psd - nsd_block)) - no_pwell
    ptap = ((activ & psd) - nsd - no_pwell).overlapping(cont)
    radius = LU_B / dbu
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                                  round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
                         for k in range(CIRCLE_POINTS)])
    reach = ptap.minkowski_sum(circle).merged()
    ties = list(ptap.each())
    found = []
    for part in (nplus - reach).merged().each():
        centre = part.bbox().center()
        if ties:
            far = max(min(distance(point, tie) for tie in ties) for point in part.each_point_hull())
            value, text = far * dbu, f"N+ Activ {far * dbu:.3f} um from the nearest ptap > {LU_B:g} um"
        else:
            value, text = math.inf, "N+ Activ with no ptap in the layout"
        found.append(Violation("LU.b", "Activ", centre.x * dbu, centre.y * dbu, value, text))
    return found


def distance(point, polygon):
    """Euclidean distance in dbu from a point to a polygon, 0 inside it."""
    if polygon.inside(point):
        return 0
    return min(edge.euclidian_distance(point) for edge in polygon.each_edge())


def wide_spacing(layout, cell, rule, layer, space, width, run):
    """Space below `space` between a line wider than `width` and any neighbour, run above `run`.

    The wide lines are what survives sizing the layer down and up by width / 2,
    as in the kit's deck. The parallel run is the projection of the facing edges
    onto each other. The check is not shielded, because the wide lines lie on the
    layer they are checked against and would shield each other.
    """
    dbu = layout.dbu
    metal = flat(layout, cell, METALS[layer])
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    pairs = metal.separation_check(wide, round(space / dbu), metrics=db.Region.Projection,
                                   min_projection=round(run / dbu) + 1, shielded=False)
    found = {}
    for pair in pairs.each():  # two wide lines give the pair twice, once from each side
        key = (str(pair.bbox()), pair.distance())
        if key in found:
            continue
        centre = pair.bbox().center()
        gap, overlap = pair.distance() * dbu, min(pair.first.length(), pair.second.length()) * dbu
        text = f"space {gap:.3f} um < {space:g} um beside a line wider than {width:g} um, run {overlap:.3f} um"
        found[key] = Violation(rule, layer, centre.x * dbu, centre.y * dbu, gap, text)
    return list(found.values())


def check(path, cell_name=None):
    """Every violation of the rules in the GDS at path, in the order of RULES."""
    layout, cell = load(path, cell_name)
    missing = missing_layers(layout, cell)
    if missing:
        raise RulesError(f"{path} has no {', '.join(missing)}, which its other layers need, so it cannot be measured")
    violations = lu_b(layout, cell)
    for rule in WIDE_RULES:
        violations += wide_spacing(layout, cell, *rule)
    return sorted(violations, key=lambda v: (RULES.index(v.rule), v.x, v.y))


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and the wide-metal spacing rules on a GDS")
    parser.add_argument("gds")
    parser.add_argument("cell", nargs="?", help="top cell, default the single top cell")
    args = parser.parse_args(argv)
    try:
        violations = check(args.gds, args.cell)
    except Exception as error:  # no check ran, which must never read as a pass or as violations
        print(f"rules: {error}", file=sys.stderr)
        return 2
    for v in violations:
        print(f"{v.rule} {v.layer} at ({v.x:.3f}, {v.y:.3f}) um: {v.text}")
    counts = ", ".join(f"{rule} {sum(v.rule == rule for v in violations)}" for rule in RULES)
    print(f"rules: {counts}, total {len(violations)}")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
