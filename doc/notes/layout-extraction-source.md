# Layout: extraction from the flattened Magic cell

## Symptom

The first extracted salto_feedback, simulated in the loop bench at tt and VF 2.8 V, gave a least
headroom of 0.567 V against 0.96 V for the schematic, and its netlist held 149.5 pF of wiring
capacitance, with 15.5 pF between VDDP and IBOTA.

## Cause

The netlist came from Magic's `flatten` of the drawn cell followed by `extract do coupling`.
Extracted that way, the flattened devices' own areas were counted again as wiring capacitance.
The sign-off's own extraction of the same layout (`signoff extract`) held 3.22 pF.

## Fix

`layout/extract.tcl` reads the cell back from its GDS and extracts it hierarchically with flat
output, as the sign-off does, then merges parallel fingers (Magic) and parallel capacitor and
resistor units (a short step in the script) into instances with m.

## Result

The project's extraction of salto_feedback holds 3.13 pF, and the loop bench at tt, VF 2.8 V gives
0.961 to 0.992 V of headroom with it, against 0.960 to 0.992 V on the schematic, both with MI1's
body on VSS.
