# salto_feedback: body of the I1 sink

## Symptom

LVS of the first drawn salto_feedback failed on one device: the I1 sink MI1 had its body on vifb in
the schematic and on VSS in the layout.

## Cause

MI1 is a plain nfet_g5v0d10v5, which sits in the p-substrate, so its body is VSS wherever it is
drawn. A body on vifb needs an isolated p-well in deep n-well, which the schematic did not show
and the layout did not draw.

## Fix

MI1's body is VSS in the schematic. MI1 sits inside the V-to-I loop, so the added body effect
moves only its gate voltage (vio), and the loop still sets I1 by VREF across R1.

## Result

The loop bench at tt, VF 2.8 V gives a least headroom of 0.960 V and a greatest of 0.992 V with
the change, the same as before it (schematic), and LVS of salto_feedback matches.
