#!/usr/bin/env python3
# ==============================================================================
# make_strap.py   Test strap GDS of given widths and via counts
# ==============================================================================
#
# Usage: make_strap.py OUT.gds BOTTOM TOP WIDTH_UM VIAS [--width LAYER=UM]...
#        [--vias LAYER=N]... [--drop LAYER]... [--split LAYER]... [--bump LAYER]...
#        [--stray LAYER]... [--outside LAYER=N]... [--lower VIA=N]... [--upper VIA=N]...

import math
import sys

import klayout.db as db

# ------------------------------------------------------------------------------
# Stack (um)
# ------------------------------------------------------------------------------

LAYERS = {
    "Metal1": 8, "Via1": 19, "Metal2": 10, "Via2": 29, "Metal3": 30, "Via3": 49,
    "Metal4": 50, "Via4": 66, "Metal5": 67, "TopVia1": 125, "TopMetal1": 126,
}
ORDER = list(LAYERS)

# Cut size, space and metal enclosure (V1.a, V1.b1, V1.c1, TV1.a, TV1.b, TV1.d)
CUTS = {"TopVia1": (0.42, 0.42, 0.42)}
PLAIN_CUT = (0.19, 0.29, 0.05)


def nm(value):
    return int(round(value * 1000))


def options(arguments):
    found = {"width": {}, "vias": {}, "outside": {}, "lower": {}, "upper": {},
             "drop": set(), "split": set(), "bump": set(), "stray": set()}
    while arguments:
        option = arguments.pop(0)
        if not option.startswith("--") or option[2:] not in found or not arguments:
            raise SystemExit(f"make_strap: bad option '{option}'")
        value = arguments.pop(0)
        key = option[2:]
        if key in ("width", "vias", "outside", "lower", "upper"):
            layer, _, amount = value.partition("=")
            found[key][layer] = float(amount) if key == "width" else int(amount)
        else:
            found[key].add(value)
    return found


def main(argv):
    if len(argv) < 5:
        raise SystemExit("usage: make_strap.py OUT.gds BOTTOM TOP WIDTH_UM VIAS [options]")
    out, bottom, top, width, vias = argv[:5]
    extra = options(argv[5:])
    path = ORDER[ORDER.index(bottom):ORDER.index(top) + 1]
    metals, cut_layers = path[0::2], path[1::2]
    widths = {metal: extra["width"].get(metal, float(width)) for metal in metals}
    counts = {via: extra["vias"].get(via, int(vias)) for via in cut_layers}

    # Via grids inside the narrower metal on either side
    grids = {}
    overlap = max(widths.values())
    for via in cut_layers:
        size, space, enclosure = CUTS.get(via, PLAIN_CUT)
        index = path.index(via)
        narrow = min(widths[path[index - 1]], widths[path[index + 1]])
        pitch = size + space
        rows = max(1, math.floor((narrow - 2 * enclosure + space) / pitch + 1e-9))
        columns = math.ceil(counts[via] / rows)

        # A single row in a metal too narrow for the enclosure is centred on it
        low = min(enclosure, (narrow - size) / 2)
        grids[via] = (size, pitch, enclosure, low, rows)
        overlap = max(overlap, 2 * enclosure + columns * pitch - space)
    lead = max(widths.values())

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("strap")

    def box(layer, x1, y1, x2, y2):
        cell.shapes(layout.layer(LAYERS[layer], 0)).insert(db.Box(nm(x1), nm(y1), nm(x2), nm(y2)))

    for metal in metals:
        if metal in extra["drop"]:
            continue
        x1 = -lead if metal == bottom else 0.0
        x2 = overlap + lead if metal == top else overlap
        if metal in extra["split"]:
            middle = (x1 + x2) / 2
            box(metal, x1, 0, middle - 0.1, widths[metal])
            box(metal, middle + 0.1, 0, x2, widths[metal])
        else:
            box(metal, x1, 0, x2, widths[metal])
        if metal in extra["bump"]:
            box(metal, x1, widths[metal], x1 + 0.5, widths[metal] + 0.5)

    for via in cut_layers:
        if via in extra["drop"]:
            continue
        size, pitch, enclosure, low, rows = grids[via]
        for index in range(counts[via]):
            x = enclosure + (index // rows) * pitch
            y = low + (index % rows) * pitch
            box(via, x, y, x + size, y + size)

        # Cuts below every metal, which carry no current
        for index in range(extra["outside"].get(via, 0)):
            x = enclosure + index * pitch
            box(via, x, -1.0, x + size, -1.0 + size)

        # Cuts on the lead of the bottom metal, left of every other metal, or
        # on the lead of the top metal, right of every other metal: inside
        # one metal of the via and outside the other
        for side in ("lower", "upper"):
            count = extra[side].get(via, 0)
            if count == 0:
                continue
            index = path.index(via)
            if side == "lower" and path[index - 1] != bottom or side == "upper" and path[index + 1] != top:
                raise SystemExit(f"make_strap: {via} does not touch the {side} lead")
            if count * pitch + enclosure > lead:
                raise SystemExit(f"make_strap: {count} cuts do not fit on the {lead} um lead")
            for column in range(count):
                if side == "lower":
                    x = -lead + enclosure + column * pitch
                else:
                    x = overlap + lead - enclosure - size - column * pitch
                box(via, x, low, x + size, low + size)

    for layer in extra["stray"]:
        box(layer, -lead, -3.0, -lead + 1.0, -2.0)

    layout.write(out)


if __name__ == "__main__":
    main(sys.argv[1:])
