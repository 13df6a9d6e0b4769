# Layout: guard ring contacts of the kit's device generators

## Symptom

With the generators' own ring via options (viagt, viagb, viagl, viagr at 100) every drawn
transistor failed mcon.2 (mcon spacing under 0.19 um) and met1.1 at the four ring corners, in
both KLayout's deck and Magic's rules, on the first draw of salto_feedback.

## Cause

The generators place the top, bottom and side rows of ring contacts independently, so the rows
meet at the corners closer than the mcon spacing. A lone device drawn with the same options shows
the same errors, so it is not the script's wiring.

## Fix

The rings are drawn without those options. `layout/salto_core.tcl` adds one local-interconnect
contact and a metal1 pad on the low end of each ring's right side, and the body leaves from there
on metal2 to its riser.

## Result

salto_feedback and salto_pump pass the kit's KLayout deck and Magic's full rules (`signoff run
signoff/core.toml --only drc`).
