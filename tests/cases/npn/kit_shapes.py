#!/usr/bin/env python3
# ==============================================================================
# kit_shapes.py   npn13G2 cell shapes of a GDS file, for tests/npn.test
# ==============================================================================
#
# Usage: kit_shapes.py shapes KIT.gds      facts of every cell as a Tcl dict
#        kit_shapes.py compare BUILT.gds KIT.gds
#                                          npn13G2 cells of BUILT that differ
#        kit_shapes.py mirror BUILT.gds    layers of the flattened top cell
#                                          that differ from their mirror image

import sys

import klayout.db as db


def boxes(layout, cell, layer, datatype):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return []
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    return sorted(box_text(polygon.bbox()) for polygon in region.each())


def box_text(box):
    return "{%d %d %d %d}" % (box.left, box.bottom, box.right, box.top)


# Activ ring as its outer box and its hole
def ring(layout, cell):
    index = layout.find_layer(1, 0)
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    for polygon in region.each():
        if polygon.holes() == 1:
            hole = db.Polygon(list(polygon.each_point_hole(0))).bbox()
            return box_text(polygon.bbox()), box_text(hole)
    raise SystemExit("kit_shapes: cell %s has no Activ ring" % cell.name)


def shapes(path):
    layout = db.Layout()
    layout.read(path)
    for cell in sorted(layout.each_cell(), key=lambda item: item.name):
        outer, hole = ring(layout, cell)
        print("%s {bbox %s metal1 {%s} metal2 {%s} ring %s hole %s}" % (
            cell.name, box_text(cell.bbox()),
            " ".join(boxes(layout, cell, 8, 0)),
            " ".join(boxes(layout, cell, 10, 0)), outer, hole))


# Every shape and text of each layer, so that a moved label counts too
def contents(layout, cell):
    result = {}
    for index in layout.layer_indexes():
        texts = sorted(str(shape) for shape in cell.shapes(index).each())
        if texts:
            result[layout.get_info(index).to_s()] = texts
    return result


def compare(built_path, kit_path):
    built = db.Layout()
    built.read(built_path)
    kit = db.Layout()
    kit.read(kit_path)
    names = [cell.name for cell in built.each_cell() if cell.name.startswith("npn13G2")]
    if not names:
        raise SystemExit("kit_shapes: %s holds no npn13G2 cell" % built_path)
    for name in sorted(names):
        original = kit.cell(name)
        if original is None:
            print("%s missing-in-kit" % name)
        elif contents(built, built.cell(name)) != contents(kit, original):
            print("%s differs" % name)
        else:
            print("%s same" % name)


# Mirror image about the vertical centre line of the top cell's box. Text
# layers (datatype 25 and the kit's layer 63) are left out.
def mirror(path):
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit("kit_shapes: %s has %d top cells" % (path, len(tops)))
    top = tops[0]
    box = top.bbox()
    checked = 0
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype == 25 or info.layer == 63:
            continue
        region = db.Region(top.begin_shapes_rec(index)).merged()
        if region.is_empty():
            continue
        checked += 1
        image = region.transformed(db.Trans(db.Trans.M90, box.left + box.right, 0))
        if not (region ^ image).is_empty():
            print("%s differs" % info.to_s())
    if checked == 0:
        raise SystemExit("kit_shapes: %s has no shapes" % path)
    print("%d layers" % checked)


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "shapes":
        shapes(sys.argv[2])
    elif len(sys.argv) == 4 and sys.argv[1] == "compare":
        compare(sys.argv[2], sys.argv[3])
    elif len(sys.argv) == 3 and sys.argv[1] == "mirror":
        mirror(sys.argv[2])
    else:
        raise SystemExit("usage: kit_shapes.py shapes KIT.gds | compare BUILT.gds KIT.gds | mirror BUILT.gds")
