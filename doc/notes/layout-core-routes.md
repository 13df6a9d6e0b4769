# Layout: salto_core's placement and routes

## Placement

salto_pump's ports leave its mirror axis on metal5 at the bottom edge, each rail twice in mirror
order (compact-pump note). salto_feedback stands below the pump, 4 um under its bottom edge, with
its left edge 3.5 um right of the pump's last strap, so the port ends of its metal4 tracks face
the straps across a short gap. The feedback keeps its own orientation: its band of tracks lies
28 um below its top edge, and a quarter turn would have made salto_core 0.45 mm taller instead
of 0.19 mm. The routes take the rails' copies right of the axis, nearer the feedback.

Each route runs level on metal4 from the feedback's track to the column under the pump's strap
of its net, then up that column on metal5 into the strap. The metal4 routes cross under the
other nets' metal5 columns, so no two routes meet on one layer. VG leaves its strap, between
VREF and the second VC strap, straight down and then level to the feedback, 95 um in all. FLI,
the floor's current past its threshold, leaves its strap between IFLR and VREF the same way, 87
um in all. CLKP, EN and IFLR end at the pump's edge, and no clock or level-shifter net of the
pump comes near either route. VDDOD has a line of its own from the
pump's VDDOD port to the divider's track, so the divider senses the rail where the driver takes
it.

## Routes

The rails widen on metal4 to bars between the routes above and below them, 0.45 um clear of
them (the wide-metal4 spacing), and narrow to the track's 0.5 um for the last 0.45 um before
the feedback's edge. The resistance is a hand figure from the drawn sizes, from the pump's port
to the feedback's track end, with 0.047 ohm per square on metal4 and 0.029 on metal5 and the via
arrays neglected.

| Net | Metal4, height by length (um) | Metal5 column, width by length (um) | Resistance (ohm) |
|---|---|---|---|
| VDDP | 3.6 by 15.5 | 8.0 by 35.7 | 0.37 |
| VSS | 7.6 by 5.1 | 8.0 by 42.7 | 0.23 |
| VDDOD | 20.0 by 25.9 | 8.0 by 75.7 | 0.37 |
| VG | 0.5 by 46.7 | 1.6 by 47.7 | 5.3 |
| FLI | 0.5 by 54.7 | 1.6 by 31.7 | 5.7 |
| VREF | 0.5 by 50.7 | 1.6 by 38.7 | 5.5 |
| VDD | 0.5 by 70.7 | 1.6 by 33.7 | 7.3 |

The pump's supply current, about 30 mA from VDDP at 8.5 mA of load, enters at salto_core's ports,
which are labelled on the pump's straps, so these routes carry only the feedback's currents. VG
and VREF drive gates, FLI carries at most about 15 uA into the feedback's diode, and VDD only
reaches the feedback's port, which no device inside uses.

## Ports

salto_core's ports are labelled on the ports of the cell that each net comes from: on metal5 at
the pump's straps (VDDP, VDD, VSS, CLKP, EN, VREF, VDDOD, IFLR, with the inner nets vg, vc and fli)
and on metal4 at the feedback's track ends (LOOP_ON, IBOTA, SENSE).

## Area

salto_core is the bounding box of the pump, 2017 by 427 um, and the feedback hung 187 um below
it: 2017 by 614 um, 1.239 mm2 (salto_core.area_um2), against 0.6 mm2. The pump alone covers
0.862 mm2, so the row stays in the pending list.

## Results

Core configuration, 2026-12-21 (`--only drc,lvs,pex`, then `--only spec,faults`):

| Check | Result |
|---|---|
| DRC, kit's KLayout deck and Magic, salto_pump, salto_feedback, salto_core | zero errors, 1099 s |
| LVS, the three cells | match |
| Extraction, the three cells | accepted |
| feedback_vtoi_margin (extracted salto_feedback) | 82.6 degrees at tt, 83.5 at ss_hot, 82.2 at ff_cold |
| core_area | 1.239 mm2, against 0.6 mm2 (pending) |
| pump_rail_* | 1.50 to 25.5 ohm, against 2 ohm (pending, rail-resistance note) |
| fault pump_half_copied | not caught: the fault's build stops before LVS (below) |
| fault vtoi_miller_cap | caught by feedback_vtoi_margin: 26.7 degrees at tt, 27.8 at ss_hot, 26.0 at ff_cold |

## Failures met

| Symptom | Cause | Fix |
|---|---|---|
| `make layout` stopped with "no order of columns keeps the routes apart" | the script placed the feedback beside the pump's left edge and looked for the pump's ports there; the compact pump has them at its bottom edge, on the axis | the placement and routes above |
| fault pump_half_copied: the build ends in a segmentation fault of Magic | with B1 and B2 joined by the fault, Magic warns that ports xpump_B1 and xpump_B2 are shorted while extracting the flattened salto_core for resistance, then crashes; a first attempt that left out of `extresist include` a net that the flat extraction names an alias of an earlier one did not stop the crash and was taken out | the fault's build now only draws the GDS (`make draw`), which is all that LVS reads, and salto_core is extracted with capacitance only |
| fault vtoi_miller_cap: feedback_vtoi_margin gave no value | the patch drew CVI 1.5 um square in the schematic, but the generator draws at least 2 um, so the sign-off refused the extraction (XCVI area 2.25 against 4) | the patch draws 2 um square in both |
