# Layout: the extracted pump does not regulate in the loop bench

## Symptom

With salto_pump and salto_feedback taken from their extracted netlists (`layout` and `extracted`
keys in a scratch copy of the channel's configuration), the loop bench at VF 2.8 V gave VDDOD
below the anode: the least headroom was -0.907 V at tt, -0.608 V at ff_cold and 0.008 V at ss_hot,
and the modulation collapsed. With the extracted salto_feedback alone and the pump from its
schematic, the same bench at tt gave 0.961 to 0.992 V, as the schematic does.

## Cause

Not found yet. The first extracted pump carried Magic's merged fingers with the drain and source
areas of whole nets on single fingers, multiplied again by m, which put tens of picofarads of
junction on T2; the merge step now sums the areas per net and shares them out, and the result
did not change. The pump's lost-clock detector (dta, dtb) is the next suspect, because its
nodes now carry track capacitance that the schematic does not show, and the detector holds the
pump with VG at VDDP when it declares the clock lost. The schematic's 0.7 pF estimates on the
transfer wells (w1, w2) are also absent from the extraction, which holds no well capacitance.

## Fix

None yet. The channel's sign-off keeps salto_pump and salto_feedback on their schematics, and
the drawn core is judged in its own configuration (DRC, LVS, the project's extraction, area).
The row stays in the pending list.
