#!/usr/bin/env python3
# ==============================================================================
# pictures.py   Datasheet pictures of built cells
# ==============================================================================

import argparse
import math
import os
import re
import struct
import sys

import klayout.db as db
import klayout.lay as lay

KIT_LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2",
                          "libs.tech", "klayout", "tech", "sg13g2.lyp")

WIDTH_PX    = 600
MARGIN      = 0.03      # of the larger side, on every side
MAX_HEIGHT  = 900
BACKGROUND  = "#000000"

# Labels, pins and marker layers that only cover the drawing. Pins lie on
# their metal, and Substrate, prBoundary, TRANS and EXTBlock span whole
# devices or cells.
HIDDEN_DATATYPES = {2}
HIDDEN_LAYERS    = {(40, 0), (189, 4), (63, 0), (26, 0), (51, 0), (52, 0), (111, 0)}

# Unit labels, cap height in px. The size is the largest at which every two
# label plates keep the gap apart.
LABEL_COLOUR     = 0xff40ff
PLATE_COLOUR     = 0x000000
LABEL_MAX_PX     = 24
LABEL_MIN_PX     = 11
PLATE_MARGIN     = 0.2      # of the cap height, on every side
PLATE_GAP        = 0.3      # of the cap height
LEAST_DISTANCE   = 100      # RGB distance of the label colour from a shown layer

# Labels of the matched devices, by the unit's device name as the layout
# check writes it: gate and both strips of a MOS finger, base and collector
# of an npn13G2, both MIM plates. Stack fingers take their gate port, and
# every bar of an rppd string is R.
DEVICE_LABELS = {
    "GA/DA/S":    "A",
    "GB/DB/S":    "B",
    "DIN/DIN/S":  "REF",
    "DIN/DOUT/S": "OUT",
    "BA/CA":      "A",
    "BB/CB":      "B",
    "TOPA/BOT":   "A",
    "TOPB/BOT":   "B",
    "TOP/BOT":    "C",
}
STACK_FINGER = re.compile(r"(G[1-9][0-9]*)/(D|S|X[1-9][0-9]*)/(D|S|X[1-9][0-9]*)")
STRING_BAR   = re.compile(r"(A|B|T[1-9][0-9]*)/(A|B|T[1-9][0-9]*)")


class PictureError(Exception):
    pass


def read_cell(path):
    if not os.path.isfile(path):
        raise PictureError(f"GDS missing: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise PictureError(f"can't read {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise PictureError(f"{path} holds {len(tops)} top cells, not one")
    return layout, tops[0]


def shown(source):
    return source[1] not in HIDDEN_DATATYPES and source not in HIDDEN_LAYERS


def picture_size(box):
    margin = MARGIN * max(box.width(), box.height())
    width = box.width() + 2 * margin
    height = box.height() + 2 * margin
    pixels = int(round(WIDTH_PX * height / width))
    if pixels > MAX_HEIGHT:
        raise PictureError(f"cell is {box.width():.2f} x {box.height():.2f} um, "
                           f"too tall for a {WIDTH_PX} px wide picture")
    return pixels, box.enlarged(margin, margin)


def png_size(path):
    with open(path, "rb") as stream:
        header = stream.read(24)
    if len(header) < 24 or header[:8] != b"\x89PNG\r\n\x1a\n":
        raise PictureError(f"{path} is not a PNG")
    return struct.unpack(">II", header[16:24])


# ------------------------------------------------------------------------------
# Unit labels
# ------------------------------------------------------------------------------

def unit_label(name):
    if name == "dummy":
        return "d"
    if name in DEVICE_LABELS:
        return DEVICE_LABELS[name]
    finger = STACK_FINGER.fullmatch(name)
    if finger and finger.group(2) != finger.group(3):
        return finger.group(1)
    bar = STRING_BAR.fullmatch(name)
    if bar and bar.group(1) != bar.group(2):
        return "R"
    raise PictureError(f"no label for a unit of device {name}")


# Units of one cell from the layout check's unit file, as label and box.
# Every box must lie in the cell, so that a file of another build fails.
def read_units(folder, cell, cell_box):
    path = os.path.join(folder, cell + ".txt")
    if not os.path.isfile(path):
        raise PictureError(f"unit file missing: {path}")
    with open(path) as stream:
        lines = stream.read().splitlines()

    count = None
    units = []
    limit = cell_box.enlarged(0.001, 0.001)
    for number, line in enumerate(lines, 1):
        where = f"{path}:{number}"
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if count is None:
            if len(fields) != 3 or fields[0] != "cell" or not fields[2].isdigit():
                raise PictureError(f"{where}: expected \"cell {cell} COUNT\", found \"{line}\"")
            if fields[1] != cell:
                raise PictureError(f"{where}: units of {fields[1]}, not of {cell}")
            count = int(fields[2])
            continue
        if len(fields) != 5:
            raise PictureError(f"{where}: can't parse \"{line}\"")
        try:
            x1, y1, x2, y2 = (float(value) for value in fields[1:])
        except ValueError:
            raise PictureError(f"{where}: can't parse \"{line}\"")
        box = db.DBox(x1, y1, x2, y2)
        if x2 <= x1 or y2 <= y1 or not limit.contains(box.p1) or not limit.contains(box.p2):
            raise PictureError(f"{where}: box {box} is empty or outside the cell {cell_box}")
        units.append((unit_label(fields[0]), box))
    if count is None:
        raise PictureError(f"{path}: no cell line")
    if count != len(units):
        raise PictureError(f"{path}: {len(units)} unit lines, the cell line says {count}")
    return units


# KLayout's std_font has capitals only, so the dummy's d is drawn here in
# the same 0.5 x 0.7 cell and stroke width
def glyphs(text, dbu):
    if text != "d":
        return db.TextGenerator.default_generator().text(text, dbu, 1.0)
    unit = int(round(0.1 / dbu))
    region = db.Region(db.Box(4 * unit, 0, 5 * unit, 7 * unit))
    bowl = db.Region(db.Box(0, 0, 5 * unit, 9 * unit // 2))
    bowl -= db.Region(db.Box(unit, unit, 4 * unit, 7 * unit // 2))
    return region + bowl


# Letters and plates of every unit at a cap height of pixels, in dbu
def label_shapes(units, pixels, scale, dbu):
    cap = glyphs("A", dbu).bbox().height()
    height = pixels / scale / dbu
    letters = []
    plates = []
    for text, box in units:
        region = glyphs(text, dbu).transformed(db.ICplxTrans(height / cap))
        centre = box.center()
        bounds = region.bbox()
        region.move(int(round(centre.x / dbu)) - bounds.center().x,
                    int(round(centre.y / dbu)) - bounds.center().y)
        margin = int(round(PLATE_MARGIN * height))
        letters.append(region)
        plates.append(region.bbox().enlarged(margin, margin))
    return letters, plates, int(round(PLATE_GAP * height))


def crowded(plates, gap):
    grown = [plate.enlarged(gap // 2, gap // 2) for plate in plates]
    for first in range(len(grown)):
        for second in range(first + 1, len(grown)):
            if grown[first].overlaps(grown[second]):
                return True
    return False


def colour_distance(first, second):
    return math.sqrt(sum(((first >> shift & 255) - (second >> shift & 255)) ** 2
                         for shift in (16, 8, 0)))


# The labels go on two named layers of the layout in memory, after every
# kit layer so that they are drawn on top. Nothing is written back to GDS.
def add_labels(view, index, units, scale):
    if not units:
        return None
    cellview = view.cellview(index)
    layout = cellview.layout()
    top = cellview.cell
    for pixels in range(LABEL_MAX_PX, LABEL_MIN_PX - 1, -1):
        letters, plates, gap = label_shapes(units, pixels, scale, layout.dbu)
        if not crowded(plates, gap):
            break
    else:
        raise PictureError(f"unit labels crowd each other even at {LABEL_MIN_PX} px")

    for name, shapes, fill in (("unit_label_plates", plates, PLATE_COLOUR),
                               ("unit_labels", letters, LABEL_COLOUR)):
        layer = layout.layer(db.LayerInfo(name))
        for shape in shapes:
            top.shapes(layer).insert(shape)
        node = lay.LayerPropertiesNode()
        node.source_name = name
        node.source_cellview = index
        node.fill_color = fill
        node.frame_color = LABEL_COLOUR
        node.dither_pattern = 0
        node.width = 1
        view.insert_layer(view.end_layers(), node)
    return pixels


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def draw(gds, layers, folder, unit_folder):
    layout, top = read_cell(gds)
    name = os.path.splitext(os.path.basename(gds))[0]
    units = read_units(unit_folder, name, top.dbbox())
    view = lay.LayoutView()
    view.set_config("background-color", BACKGROUND)
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-font", "0")
    view.set_config("default-text-size", "0.5")
    view.set_config("apply-text-trans", "false")
    view.set_config("text-color", "#ffffff")
    view.set_config("cell-box-visible", "false")
    view.set_config("no-stipple", "false")
    index = view.load_layout(gds, False)
    view.max_hier()
    view.load_layer_props(layers, index, False)

    drawn = 0
    properties = view.begin_layers()
    while not properties.at_end():
        node = properties.current()
        source = (node.source_layer, node.source_datatype)
        node.visible = shown(source)
        view.set_layer_properties(properties, node)
        if node.visible:
            layer = layout.find_layer(*source)
            if layer is not None and not top.bbox_per_layer(layer).empty():
                drawn += 1
                if units and colour_distance(node.fill_color, LABEL_COLOUR) < LEAST_DISTANCE:
                    raise PictureError(f"{gds}: layer {node.name or node.source} is drawn in a colour "
                                       f"too close to the unit labels")
        properties.next()
    if drawn == 0:
        raise PictureError(f"{gds}: no shape on a layer of {layers} that is shown")

    box = top.dbbox()
    height, frame = picture_size(box)
    labels = add_labels(view, index, units, WIDTH_PX / frame.width())
    path = os.path.join(folder, name + ".png")
    view.save_image_with_options(path, WIDTH_PX, height, 0, 1, 0, frame, False)
    if png_size(path) != (WIDTH_PX, height):
        raise PictureError(f"{path} is not {WIDTH_PX} x {height} px")
    return path, height, len(units), labels


def main():
    parser = argparse.ArgumentParser(description="Draw built cells with the kit's layer colours")
    parser.add_argument("folder", help="folder for the PNG files")
    parser.add_argument("gds", nargs="+", help="GDS files, one cell each")
    parser.add_argument("--units", required=True,
                        help="folder of the unit files that check/layout_check.tcl -units writes")
    parser.add_argument("--layers", default=KIT_LAYERS, help="KLayout layer properties file")
    options = parser.parse_args()

    try:
        if not os.path.isfile(options.layers):
            raise PictureError(f"layer properties missing: {options.layers}")
        if not os.path.isdir(options.folder):
            raise PictureError(f"no folder {options.folder}")
        for gds in options.gds:
            path, height, count, labels = draw(gds, options.layers, options.folder, options.units)
            size = f"labels {labels} px" if count else "no labels"
            print(f"pictures: {path}, {WIDTH_PX} x {height} px, {os.path.getsize(path)} bytes, "
                  f"{count} units, {size}")
    except PictureError as error:
        print(f"pictures: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
