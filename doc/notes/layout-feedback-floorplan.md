# Layout: the compact salto_feedback

salto_feedback is drawn as two rows about one band of metal4 tracks, inside its substrate ring
on VSS. The lower row holds the tall parts, whose terminals rise to the band: the matched divider
(R1 and R2 interleaved res_high_po units with a dummy at each end), the other resistor chains and
the MIM arrays, with CSF in two rows of three, CSS in two rows of one and CC as two units side by side. The upper row holds the
transistors, placed above the band and wired down to it.

| | One row | Two rows |
|---|---|---|
| Drawn area, signoff's salto_feedback.area_um2 | 0.136 mm2 | 0.0824 mm2 |
| Width | 0.99 mm | 0.45 mm |

## Track order

A riser from below and one from above at the same place would cross if the lower one's track lay
above the upper one's. The script therefore lays the tracks of nets that only the lower row uses
lowest, then the nets both rows use, then those of the upper row, each group in the order of the
`tracks` list. In that list fb and fa stay on either side of VSS, between vrs and VREF, and VG
runs among the OTA's own nodes six tracks from fb. VDDP and VDD lie two tracks apart, so that
salto_core can reach each from its own column.

The upper row starts past the divider, whose risers stand less than 1 um apart. The script draws
the upper row once in a scratch cell to learn its risers, then places it at the first offset,
from 60 um on in 0.25 um steps, where no riser meets one from below or lands half over one of
its own net; it stops with an error if none does. A change of a device's size, such as CCOMP or
MS2, thus moves the row without hand work. The input pair (a b b a) and MI1 stand first in the
upper row, so fa's track runs from the divider's tap to the pair over about 60 um, where the one
row needed 270 um.

## Compensation sizes

The layout follows the schematic's compensation: MLD and MLO at W 8, MTA and MTB with two
fingers, M2 and MS2 with eight. CC is 1.93 pF, 30 by 32.1 um, but the kit's MIM generator draws
at most 30 um a side, so the schematic and the layout both use two parallel units of 30 by
16.05 um (MF 2), the same capacitance; CCB, its bottom-plate estimate in the schematic, stays
0.06 pF. The upper row found its offset again by itself, and the divider, the a b b a pair, the
ring and fa's short track are as before. The cell grew from 0.0785 to 0.0824 mm2.

## Planted fault

The V-to-I Miller-capacitor fault now shrinks CVI in the layout script as well as in the
schematic, so the core configuration, which simulates salto_feedback extracted, sees it too
(fault vtoi_miller_cap of the core configuration, judged on feedback_vtoi_margin). Both take
2 um square, the generator's least size: with 1.5 um in the schematic and 2 um drawn, the
sign-off refused the extraction as not this cell (XCVI area 2.25 against 4), and the margin
gave no value.

## Result

salto_feedback, salto_pump and salto_core have no DRC error in the kit's KLayout deck or in
Magic's rules, match in LVS and have their extractions accepted (core configuration, drc, lvs and
pex, 2026-12-21, with the compensation sizes above and salto_core's placement of the core-routes
note). salto_core covers 1.239 mm2. The V-to-I
margin of the extracted salto_feedback (vtoi bench, feedback_vtoi_margin) is 82.6 degrees at
tt, 83.5 at ss_hot and 82.2 at ff_cold, against 84.2, 84.8 and 84.0 before the compensation
change.
