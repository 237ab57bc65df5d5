#!/usr/bin/env python3
# ==============================================================================
# make_cases.py   GDS cases for the picture script
# ==============================================================================

import os
import sys

import klayout.db as db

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


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make_cases.py FOLDER")
    main(sys.argv[1])
