# Layout: source and drain pads of short-gate devices

## Symptom

In the first draw of salto_pump, LVS shorted VDD to VSS through the substrate net, and Magic
reported metal1 and metal2 spacing errors on every 1.8 V inverter of the clock and run logic.

## Cause

Source and drain were picked up by a 0.46 um via pad on each diffusion stripe. With a 0.15 um gate
the stripes are only 0.44 um apart, so the two pads overlapped and joined source to drain. On the
1.8 V devices the ring also sits closer to the last stripe than on the 5 V devices, so the body
contact in the middle of the ring's side came within 0.11 um of the drain pad.

## Fix

A single-finger device whose stripes are closer than 0.75 um leads its source and drain out
sideways on metal1 over the ring, to pads outside it. Every body contact moved to the low end of
the ring's side, clear of the stripes' pads, and the bottom gate contacts got a metal1 bar so that
none is left under the minimum metal1 area.

## Result

LVS of salto_pump matched its schematic and DRC passed in both decks after the change.
