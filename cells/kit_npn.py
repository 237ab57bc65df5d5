#!/usr/bin/env python3
# ==============================================================================
# kit_npn.py   npn13G2 cells from the kit's KLayout PCell
# ==============================================================================
#
# Usage: python3 cells/kit_npn.py OUTPUT.gds
# Needs a Python with the klayout module and PDK_ROOT set.

import os
import sys

LIBRARY = "SG13_dev"
PCELL   = "npn13G2"
NX_MAX  = 10


def fail(message):
    sys.stderr.write("kit_npn: %s\n" % message)
    sys.exit(1)


# ------------------------------------------------------------------------------
# Kit library
# ------------------------------------------------------------------------------

def load_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        fail("PDK_ROOT is not set")
    kit = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "python")
    if not os.path.isdir(kit):
        fail("no KLayout Python folder %s" % kit)
    sys.path += [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]
    try:
        import pya
        import sg13g2_pycell_lib  # noqa: F401, registers the library
    except Exception as error:
        fail("can't load the kit's PCell library: %s" % error)
    if pya.Library.library_by_name(LIBRARY) is None:
        fail("library %s is not registered" % LIBRARY)
    return pya


# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

# Each PCell variant becomes a static cell, so the file holds plain cells
# named npn13G2_nxN and no library proxy.
def build(pya, path):
    layout = pya.Layout()
    layout.dbu = 0.001
    for nx in range(1, NX_MAX + 1):
        proxy = layout.create_cell(PCELL, LIBRARY, {"Nx": nx})
        if proxy is None:
            fail("%s.%s gave no cell for Nx=%d" % (LIBRARY, PCELL, nx))
        if proxy.bbox().empty():
            fail("%s.%s is empty for Nx=%d" % (LIBRARY, PCELL, nx))
        static = layout.cell(layout.convert_cell_to_static(proxy.cell_index()))
        static.name = "%s_nx%d" % (PCELL, nx)
        layout.delete_cell(proxy.cell_index())

    names = sorted(cell.name for cell in layout.each_cell())
    wanted = sorted("%s_nx%d" % (PCELL, nx) for nx in range(1, NX_MAX + 1))
    if names != wanted:
        fail("unexpected cells in the layout: %s" % ", ".join(names))
    layout.write(path)


def main(argv):
    if len(argv) != 2 or not argv[1].endswith(".gds"):
        fail("usage: kit_npn.py OUTPUT.gds")
    path = argv[1]
    folder = os.path.dirname(path) or "."
    if not os.path.isdir(folder):
        fail("no folder %s" % folder)
    pya = load_library()
    build(pya, path)
    print("kit_npn: wrote %s with Nx 1 to %d" % (path, NX_MAX))


if __name__ == "__main__":
    main(sys.argv)
