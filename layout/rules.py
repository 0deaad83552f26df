# ------------------------------------------------------------------------------
# rules.py    latch-up tie distance and wide-metal spacing
# ------------------------------------------------------------------------------
import math
import sys

import klayout.db as db

# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------
# GDS numbers from the kit's layer properties (libs.tech/klayout/tech/sg13g2.lyp).
ACTIV     = (1, 0)
PSD       = (14, 0)
NWELL     = (31, 0)
CONT      = (6, 0)
METALS    = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
             "Metal5": (67, 0), "TopMetal2": (134, 0)}

TIE_REACH = 20.0

# name, layers, a line wider than (um), run above (um, None for any), space (um)
WIDE_RULES = [
    ("m1_e",   ["Metal1"],                                 0.30, None, 0.22),
    ("mn_e",   ["Metal2", "Metal3", "Metal4", "Metal5"],   0.39, 1.0,  0.24),
    ("mn_f",   ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.60),
    ("tm2_br", ["TopMetal2"],                              5.0,  50.0, 5.00),
]

SHOWN     = 5


class RuleError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read(path, top=None):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise RuleError(f"{path} can't be read: {str(error).splitlines()[0]}") from None
    if top is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RuleError(f"{path} has {len(tops)} top cells; name the one to check")
        cell = tops[0]
    elif layout.has_cell(top):
        cell = layout.cell(top)
    else:
        raise RuleError(f"{path} has no cell {top}")
    return layout, cell


# The extracted netlist that the sign-off passes must be of the cell checked.
def confirm_netlist(path, top):
    try:
        text = open(path, errors="replace").read()
    except OSError as error:
        raise RuleError(f"{path} can't be read: {error.strerror}") from None
    if not any(line.split()[:2] == [".subckt", top.lower()] for line in text.lower().splitlines()):
        raise RuleError(f"{path} defines no subcircuit {top}")


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    found = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    return found.merged()


def micron(layout, value):
    return int(round(value / layout.dbu))


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------
# N+ is Activ without pSD, and a substrate tie is contacted P+ Activ, both
# outside NWell. The reach is a 64-gon inside the 20 um circle, so a point
# passes only when it is truly within 20 um.

def far_from_ties(layout, cell):
    activ, psd, nwell = (region(layout, cell, layer) for layer in (ACTIV, PSD, NWELL))
    n_plus = (activ - psd) - nwell
    ties = ((activ & psd) - nwell).interacting(region(layout, cell, CONT))
    radius = TIE_REACH / layout.dbu
    corners = [db.Point(int(radius * math.cos(2 * math.pi * k / 64)), int(radius * math.sin(2 * math.pi * k / 64)))
               for k in range(64)]
    reach = ties.minkowski_sum(db.Polygon(corners)).merged()
    return [polygon.bbox() for polygon in (n_plus - reach).each()]


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------
# Each merged polygon gets its own property, and only pairs of different
# polygons are measured, so the edges left inside a polygon by cutting out
# its wide part are never taken for a space. Notches stay with the kit's deck.

def too_close(layout, cell, layer, wider, run, space):
    metal = db.Region()
    for number, polygon in enumerate(region(layout, cell, layer).each()):
        metal.insert(db.PolygonWithProperties(polygon, {"piece": number}))
    half = micron(layout, wider / 2.0) + 1
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return []
    pairs = wide.separation_check(
        metal, micron(layout, space), False, db.Metrics.Euclidian, None,
        None if run is None else micron(layout, run) + 1, None, True,
        db.Region.NoOppositeFilter, db.Region.NoRectFilter, False,
        db.Region.DifferentPropertiesConstraint)
    return [pair.bbox() for pair in pairs.each()]


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def check(path, top=None):
    layout, cell = read(path, top)
    found = {"lu_b": far_from_ties(layout, cell)}
    for name, layers, wider, run, space in WIDE_RULES:
        found[name] = [box for metal in layers
                       for box in too_close(layout, cell, METALS[metal], wider, run, space)]
    return layout, found


def main(argv):
    if len(argv) not in (2, 3, 4):
        print("usage: rules.py GDS [TOP [NETLIST]]", file=sys.stderr)
        return 2
    try:
        layout, found = check(argv[1], argv[2] if len(argv) >= 3 else None)
        if len(argv) == 4:
            confirm_netlist(argv[3], argv[2])
    except RuleError as error:
        print(f"rules.py: {error}", file=sys.stderr)
        return 1
    for name, boxes in found.items():
        for box in boxes[:SHOWN]:
            place = box.to_dtype(layout.dbu)
            print(f"{name} violation at ({place.left:.3f}, {place.bottom:.3f}) to ({place.right:.3f}, {place.top:.3f})")
    for name, boxes in found.items():
        print(f"{name} = {len(boxes)}")
    print(f"violations = {sum(len(boxes) for boxes in found.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
