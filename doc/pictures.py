#!/usr/bin/env python3
# ==============================================================================
# pictures.py   Datasheet pictures of built cells
# ==============================================================================

import argparse
import math
import os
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
# Drawing
# ------------------------------------------------------------------------------

def draw(gds, layers, folder):
    layout, top = read_cell(gds)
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
        properties.next()
    if drawn == 0:
        raise PictureError(f"{gds}: no shape on a layer of {layers} that is shown")

    box = top.dbbox()
    height, frame = picture_size(box)
    name = os.path.splitext(os.path.basename(gds))[0]
    path = os.path.join(folder, name + ".png")
    view.save_image_with_options(path, WIDTH_PX, height, 0, 1, 0, frame, False)
    if png_size(path) != (WIDTH_PX, height):
        raise PictureError(f"{path} is not {WIDTH_PX} x {height} px")
    return path, height


def main():
    parser = argparse.ArgumentParser(description="Draw built cells with the kit's layer colours")
    parser.add_argument("folder", help="folder for the PNG files")
    parser.add_argument("gds", nargs="+", help="GDS files, one cell each")
    parser.add_argument("--layers", default=KIT_LAYERS, help="KLayout layer properties file")
    options = parser.parse_args()

    try:
        if not os.path.isfile(options.layers):
            raise PictureError(f"layer properties missing: {options.layers}")
        if not os.path.isdir(options.folder):
            raise PictureError(f"no folder {options.folder}")
        for gds in options.gds:
            path, height = draw(gds, options.layers, options.folder)
            print(f"pictures: {path}, {WIDTH_PX} x {height} px, {os.path.getsize(path)} bytes")
    except PictureError as error:
        print(f"pictures: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
