# SG13G2 layers for the layout checks

import sys

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)


def open_layout(path, top=None):
    """Read a GDS or OASIS file and return its layout and top cell, or exit 2."""
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as problem:
        print(f"error: cannot read {path}: {problem}")
        sys.exit(2)
    if top is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            print(f"error: {path} has {len(tops)} top cells, name one with --top")
            sys.exit(2)
        cell = tops[0]
    else:
        cell = layout.cell(top)
        if cell is None:
            print(f"error: {path} has no cell {top}")
            sys.exit(2)
    if cell.bbox().empty():
        print(f"error: {cell.name} in {path} is empty")
        sys.exit(2)
    return layout, cell


def region(layout, cell, layer):
    """All shapes of one layer under the cell, merged."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    found = db.Region(cell.begin_shapes_rec(index))
    found.merged_semantics = True
    return found.merged()


def microns(layout, value):
    return int(round(value / layout.dbu))
