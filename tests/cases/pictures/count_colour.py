#!/usr/bin/env python3
# ==============================================================================
# count_colour.py   Pixels of one colour in a PNG
# ==============================================================================

import sys

import klayout.lay as lay


def main(path, colour):
    wanted = int(colour.lstrip("#"), 16)
    image = lay.PixelBuffer.read_png(path)
    count = 0
    for y in range(image.height()):
        for x in range(image.width()):
            if image.pixel(x, y) & 0xffffff == wanted:
                count += 1
    print(count)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: count_colour.py PNG RRGGBB")
    main(sys.argv[1], sys.argv[2])
