# Layout: stale cells under a redrawn layout

## Symptom

After a change to the wiring, the KLayout and Magic reports of salto_pump still listed errors at
the places that the change had mended.

## Cause

The script opened each cell with `load NAME -force`. Where `NAME.mag` was left in the build folder
by the previous draw, Magic loaded that layout, and the new draw was painted on top of the old
shapes.

## Fix

The script deletes each cell's `.mag` before it opens the cell, and the Makefile deletes the
folder's `.mag` files before a draw.

## Result

Each draw starts from empty cells; the reports follow the script.
