#!/usr/bin/env python3
# ==============================================================================
# extblock.py   EXTBlock over every rppd body of a GDS
# ==============================================================================

import sys

import klayout.db as db

# ------------------------------------------------------------------------------
# Layers and rules (nm)
# ------------------------------------------------------------------------------

GATPOLY   = (5, 0)
POLYRES   = (128, 0)
EXTBLOCK  = (111, 0)

ENCLOSURE = 180         # Rppd.d, EXTBlock around GatPoly
SPACE     = 310         # EXTB.a and EXTB.b, width and space or notch


def region(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


# Poly that touches PolyRes, heads included, grown by the enclosure. Growing
# by half the space and shrinking back closes every gap and notch of up to
# 0.31 um, as Magic does when it writes its own layers.
def blocks(layout, cell):
    polyres = region(layout, cell, POLYRES)
    if polyres.is_empty():
        return polyres
    poly = (region(layout, cell, GATPOLY) + polyres).merged()
    bodies = poly.interacting(polyres)
    half = SPACE // 2
    grown = bodies.sized(ENCLOSURE).merged()
    return grown.sized(half).sized(-half).merged()


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    units = round(layout.dbu * 1000, 6)
    if units != 1:
        raise ValueError(f"database unit is {layout.dbu} um, expected 0.001")

    changed = False
    for cell in layout.top_cells():
        shapes = blocks(layout, cell)
        if shapes.is_empty():
            continue
        index = layout.layer(*EXTBLOCK)
        shapes = (shapes + db.Region(cell.shapes(index))).merged()
        cell.shapes(index).clear()
        cell.shapes(index).insert(shapes)
        changed = True
        print(f"{path}: {cell.name}: {shapes.count()} EXTBlock shapes")

    if changed:
        layout.write(path)
    else:
        print(f"{path}: no PolyRes, left unchanged")


def main(paths):
    if not paths:
        print("usage: extblock.py GDS ...", file=sys.stderr)
        return 2
    failed = 0
    for path in paths:
        try:
            add_extblock(path)
        except Exception as error:
            print(f"{path}: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
