"""Give a cell of drawn cells their own written layouts.

Usage: compose.py GDS CELL_GDS...

Magic writes a top cell of several drawn cells without the resistors' RPM
marker, so their res_high_po units read back as generic poly resistors. The
cells' own files have it, so their definitions replace the ones written with
the top cell.
"""

import sys

import klayout.db as db


def compose(path, parts):
    layout = db.Layout()
    layout.read(path)
    names = {cell.name for cell in layout.each_cell()}
    options = db.LoadLayoutOptions()
    options.cell_conflict_resolution = db.LoadLayoutOptions.CellConflictResolution.OverwriteCell
    for part in parts:
        own = db.Layout()
        own.read(part)
        if own.top_cell().name not in names:
            raise ValueError(f"{path} holds no {own.top_cell().name}")
        layout.read(part, options)
    layout.write(path)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    compose(sys.argv[1], sys.argv[2:])
