#!/usr/bin/env python3
# ==============================================================================
# make_cases.py   Generates the GDS cases of kit_rules.test
# ==============================================================================
#
# Usage: python3 make_cases.py FOLDER

import json
import os
import random
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

KIT_TECH = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                        "ihp-sg13g2", "libs.tech", "klayout", "tech")

# Layer numbers are written out here, not read from the kit's table, so
# that a wrong lookup in the check cannot cancel out against the cases.
ACTIV     = (1, 0)
CONT      = (6, 0)
PSD       = (14, 0)
NSD_BLOCK = (7, 21)
NWELL     = (31, 0)
PWELL_BLOCK = (46, 21)
METALS    = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
             "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}

# ------------------------------------------------------------------------------
# Wide-line bounds (um)
# ------------------------------------------------------------------------------

#             width  run    space  neighbour
WIDE = {
    "Metal1":    (0.30, 1.0,  0.22, 0.20),
    "Metal2":    (0.39, 1.0,  0.24, 0.25),
    "Metal3":    (0.39, 1.0,  0.24, 0.25),
    "Metal4":    (0.39, 1.0,  0.24, 0.25),
    "Metal5":    (0.39, 1.0,  0.24, 0.25),
    "TopMetal2": (5.00, 50.0, 5.00, 2.00),
}

WIDE_10 = (10.0, 10.0, 0.60, 0.20)


class Case:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.name = name

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))

    def polygon(self, layer, points):
        shape = db.DPolygon([db.DPoint(x, y) for x, y in points])
        self.cell.shapes(self.layout.layer(*layer)).insert(shape)

    def contact(self, x0, y0, x1, y1):
        x, y = (x0 + x1) / 2, (y0 + y1) / 2
        self.box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)

    def ptap(self, x0, y0, x1, y1, contact=True):
        self.box(ACTIV, x0, y0, x1, y1)
        self.box(PSD, x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
        if contact:
            self.contact(x0, y0, x1, y1)

    def ntap(self, x0, y0, x1, y1):
        self.box(ACTIV, x0, y0, x1, y1)
        self.contact(x0, y0, x1, y1)

    def nplus(self, x0, y0, x1, y1):
        self.box(ACTIV, x0, y0, x1, y1)

    def pplus(self, x0, y0, x1, y1):
        self.box(ACTIV, x0, y0, x1, y1)
        self.box(PSD, x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)

    # A wide line with a neighbour above it, the neighbour's length is the run
    def line_pair(self, layer, x, width, run, space, neighbour):
        length = run + 2.0
        self.box(METALS[layer], x, 0, x + length, width)
        self.box(METALS[layer], x + 1.0, width + space, x + 1.0 + run, width + space + neighbour)

    def write(self, folder):
        self.layout.write(os.path.join(folder, self.name + ".gds"))


# ------------------------------------------------------------------------------
# Latch-up cases
# ------------------------------------------------------------------------------

def latchup_cases():
    cases = []

    # N+ between its near and far edges, ptap edge at x = 2 um
    for name, near, far in (("lub_far_19p99", 8.0, 21.99), ("lub_far_20p01", 8.0, 22.01),
                            ("lub_far_20p00", 8.0, 22.0),
                            ("lub_near_19p99", 21.99, 23.0), ("lub_near_20p01", 22.01, 23.0)):
        case = Case(name)
        case.ptap(0, 0, 2, 2)
        case.nplus(near, 0, far, 2)
        cases.append(case)

    case = Case("lub_strip_25")
    case.ptap(-3, 0, -1, 2)
    case.nplus(0, 0, 25, 2)
    cases.append(case)

    # Far corner (13.45, 16.85) from the ptap corner (1.5, 1.5)
    case = Case("lub_pythagoras")
    case.ptap(0, 0, 1.5, 1.5)
    case.nplus(4.2, 3.1, 13.45, 16.85)
    cases.append(case)

    # A small N+ square 21 um off the ptap corner at 22.5 degrees
    case = Case("lub_octagon")
    case.ptap(0, 0, 2, 2)
    case.nplus(21.4, 10.035, 21.9, 10.535)
    cases.append(case)

    # Strips reaching 21 um and 23 um, placed in both orders
    for name, reaches in (("lub_order_ab", (23, 21)), ("lub_order_ba", (21, 23))):
        case = Case(name)
        for row, reach in enumerate(reaches):
            y = 10.0 * row
            case.ptap(0, y, 2, y + 2)
            case.nplus(3, y, 2 + reach, y + 2)
        cases.append(case)

    # Triangles, farthest at (14, 6) from the ptap corner (4, 0)
    case = Case("lub_angled")
    case.polygon(ACTIV, [(0, 0), (4, 0), (0, 4)])
    case.polygon(PSD, [(-0.3, -0.2), (4.5, -0.2), (-0.3, 4.6)])
    case.contact(0.2, 0.2, 1.2, 1.2)
    case.polygon(ACTIV, [(6, 6), (14, 6), (6, 14)])
    cases.append(case)

    # N+ across the midline of two ptap rows, farthest along the whole row
    case = Case("lub_ridge")
    case.ptap(-5, -12, 65, -10)
    case.ptap(-5, 10.5, 65, 12.5)
    case.nplus(0, -3, 60, 3)
    cases.append(case)

    # Activ 30 um off the ptap, under nSD.block or PWell.block, is no N+ in
    # the substrate; the N+ beside the ptap reaches 6 um
    for name, block in (("lub_nsd_block", NSD_BLOCK), ("lub_pwell_block", PWELL_BLOCK)):
        case = Case(name)
        case.ptap(0, 0, 2, 2)
        case.nplus(3, 0, 8, 2)
        case.nplus(30, 0, 32, 2)
        case.box(block, 29, -1, 33, 3)
        cases.append(case)

    case = Case("lub_no_ptap")
    case.nplus(0, 0, 5, 2)
    cases.append(case)

    case = Case("lub_no_cont")
    case.ptap(0, 0, 2, 2, contact=False)
    case.nplus(3, 0, 8, 2)
    cases.append(case)

    case = Case("lub_nwell_only")
    case.box(NWELL, -1, -1, 31, 3)
    case.ntap(0, 0, 30, 2)
    cases.append(case)

    # P+ in an N-well 4 um tall, ntap edge at 2.5 um
    for name, far in (("lua_far_19p99", 22.49), ("lua_far_20p01", 22.51), ("lua_far_20p00", 22.5)):
        case = Case(name)
        case.box(NWELL, 0, 0, 25, 4)
        case.ntap(0.5, 0.5, 2.5, 3.5)
        case.pplus(8, 0.5, far, 3.5)
        cases.append(case)

    case = Case("lua_other_well")
    case.box(NWELL, 0, 0, 6, 4)
    case.box(NWELL, 8, 0, 14, 4)
    case.ntap(0.5, 0.5, 2.5, 3.5)
    case.pplus(9, 0.5, 13, 3.5)
    cases.append(case)

    for name, reaches in (("lua_order_ab", (7, 5)), ("lua_order_ba", (5, 7))):
        case = Case(name)
        for well, reach in enumerate(reaches):
            x = 20.0 * well
            case.box(NWELL, x, 0, x + 12, 4)
            case.ntap(x + 0.5, 0.5, x + 2.5, 3.5)
            case.pplus(x + 4, 0.5, x + 2.5 + reach, 3.5)
        cases.append(case)

    return cases


# ------------------------------------------------------------------------------
# Wide-line cases
# ------------------------------------------------------------------------------

def wide_cases():
    cases = []
    for layer, (width, run, space, neighbour) in WIDE.items():
        label = layer.lower()
        for suffix, line, common, gap in (("wide_below", width + 0.01, run + 0.01, space - 0.005),
                                          ("wide_above", width + 0.01, run + 0.01, space + 0.005),
                                          ("narrow_below", width - 0.01, run + 0.01, space - 0.005),
                                          ("short_below", width + 0.01, run - 0.01, space - 0.005)):
            case = Case(f"{label}_{suffix}")
            case.line_pair(layer, 0, line, common, gap, neighbour)
            cases.append(case)

    width, run, space, neighbour = WIDE_10
    for layer in ("Metal1", "Metal3"):
        label = layer.lower()
        for suffix, line, common, gap in (("f_below", width + 0.01, run + 0.01, space - 0.005),
                                          ("f_above", width + 0.01, run + 0.01, space + 0.005),
                                          ("f_narrow", width - 0.01, run + 0.01, space - 0.005),
                                          ("f_short", width + 0.01, run - 0.01, space - 0.005)):
            case = Case(f"{label}_{suffix}")
            case.line_pair(layer, 0, line, common, gap, neighbour)
            cases.append(case)

    # Both lines wide, which a separation of the layer from its own wide
    # part does not see
    for layer in ("Metal1", "Metal5"):
        width, run, space, neighbour = WIDE[layer]
        for suffix, gap in (("both_below", space - 0.005), ("both_above", space + 0.005)):
            case = Case(f"{layer.lower()}_{suffix}")
            case.line_pair(layer, 0, width + 0.01, run + 0.01, gap, width + 0.01)
            cases.append(case)

    for name, spaces in (("metal1_order_ab", (0.19, 0.20)), ("metal1_order_ba", (0.20, 0.19))):
        case = Case(name)
        for pair, gap in enumerate(spaces):
            case.line_pair("Metal1", 10.0 * pair, 0.31, 1.01, gap, 0.2)
        cases.append(case)

    for name, spaces in (("metaln_order_ab", (0.225, 0.215)), ("metaln_order_ba", (0.215, 0.225))):
        case = Case(name)
        for layer, gap in zip(("Metal2", "Metal4"), spaces):
            case.line_pair(layer, 0, 0.40, 1.01, gap, 0.25)
        cases.append(case)
    return cases


# ------------------------------------------------------------------------------
# Broken inputs
# ------------------------------------------------------------------------------

def broken_inputs(folder, sample):
    generator = random.Random(17)
    noise = bytes(generator.randrange(256) for _ in range(4096))
    with open(os.path.join(folder, "random.gds"), "wb") as channel:
        channel.write(noise)

    # A stream HEADER record (version 600) ahead of noise, so that the
    # reader itself meets the damage
    with open(os.path.join(folder, "garbled.gds"), "wb") as channel:
        channel.write(b"\x00\x06\x00\x02\x02\x58" + noise)

    with open(sample, "rb") as channel:
        data = channel.read()
    with open(os.path.join(folder, "truncated.gds"), "wb") as channel:
        channel.write(data[:len(data) // 2])

    open(os.path.join(folder, "empty.gds"), "wb").close()

    layout = db.Layout()
    layout.write(os.path.join(folder, "no_top.gds"))

    layout = db.Layout()
    for name in ("first", "second"):
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(*ACTIV)).insert(db.DBox(0, 0, 1, 1))
    layout.write(os.path.join(folder, "two_tops.gds"))

    # Kit layer table without pSD, kit rule values without Mn.e's run
    tree = ElementTree.parse(os.path.join(KIT_TECH, "sg13g2.lyp"))
    root = tree.getroot()
    removed = 0
    for parent in list(root.iter()):
        for entry in list(parent.findall("properties")):
            if (entry.findtext("name") or "").strip() == "pSD.drawing":
                parent.remove(entry)
                removed += 1
    if removed == 0:
        raise RuntimeError("kit layer table has no pSD.drawing to remove")
    tree.write(os.path.join(folder, "trimmed.lyp"))

    with open(os.path.join(KIT_TECH, "drc", "rule_decks", "sg13g2_tech_default.json")) as channel:
        values = json.load(channel)
    del values["drc_rules"]["Mn_e_cr"]
    with open(os.path.join(folder, "trimmed.json"), "w") as channel:
        json.dump(values, channel, indent=1)


def main(arguments):
    if len(arguments) != 1:
        print("usage: make_cases.py FOLDER", file=sys.stderr)
        return 2
    folder = arguments[0]
    os.makedirs(folder, exist_ok=True)
    cases = latchup_cases() + wide_cases()
    for case in cases:
        case.write(folder)
    broken_inputs(folder, os.path.join(folder, cases[0].name + ".gds"))
    print(f"make_cases: {len(cases)} cases in {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
