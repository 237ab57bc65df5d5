#!/usr/bin/env python3
# ==============================================================================
# make_cases.py   GDS, unit and layer cases for the picture script
# ==============================================================================

import os
import sys

import klayout.db as db
import klayout.lay as lay

METAL1     = (8, 0)
PRBOUNDARY = (189, 4)


def write(folder, name, shapes, tops=1):
    layout = db.Layout()
    layout.dbu = 0.001
    for number in range(tops):
        cell = layout.create_cell(f"{name}_{number}" if tops > 1 else name)
        for layer, (x1, y1, x2, y2) in shapes:
            index = layout.layer(*layer)
            cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    layout.write(os.path.join(folder, name + ".gds"))


def write_units(folder, name, lines):
    with open(os.path.join(folder, name + ".txt"), "w") as stream:
        stream.write(f"cell {name} {len(lines)}\n")
        for line in lines:
            stream.write(line + "\n")


# Metal1 alone, in one colour
def write_layers(folder, name, colour):
    view = lay.LayoutView()
    node = lay.LayerPropertiesNode()
    node.source = "8/0"
    node.fill_color = colour
    node.frame_color = colour
    view.insert_layer(view.end_layers(), node)
    view.save_layer_props(os.path.join(folder, name + ".lyp"))


def main(folder):
    os.makedirs(folder, exist_ok=True)

    # 10 x 4 um gives 600 x 260 px with a 0.3 um margin
    write(folder, "wide", [(METAL1, (0, 0, 10, 4))])

    # 10 x 12 um gives 600 x 712 px, with the margin taken from the height
    write(folder, "upright", [(METAL1, (0, 0, 10, 12))])

    # 4 x 10 um would be 1383 px high
    write(folder, "tall", [(METAL1, (0, 0, 4, 10))])

    write(folder, "hidden_only", [(PRBOUNDARY, (0, 0, 10, 4))])
    write(folder, "two_tops", [(METAL1, (0, 0, 10, 4))], tops=2)

    with open(os.path.join(folder, "garbled.gds"), "w") as stream:
        stream.write("not a GDS stream\n")

    # Unit files as check/layout_check.tcl -units writes them
    write_units(folder, "wide", ["GA/DA/S 1.0 1.0 3.0 3.0", "dummy 6.0 1.0 8.0 3.0"])
    for name in ("upright", "tall", "hidden_only"):
        write_units(folder, name, [])

    # The label colour is #ff40ff and must keep an RGB distance of 100
    write_layers(folder, "near_label", 0xff409c)
    write_layers(folder, "far_label", 0xff409a)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make_cases.py FOLDER")
    main(sys.argv[1])
