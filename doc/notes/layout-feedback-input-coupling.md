# Layout: the drawn feedback cost the regulation loop 11 degrees

## Symptom

With salto_pump and salto_feedback extracted in the channel's benches, the stability bench at
tt gave 40.1 degrees for the regulation loop at 2.5 mA, against 51.2 from the schematic, and
the V-to-I loop 83.1 against 89.5 (stability, tt, 2026-12-21). Without device bypass the
extracted run gave the same tones within 1.5 degrees, so the simulator's option was not the
cause. With only the pump extracted the margin was 50.5 degrees, and with only the feedback
extracted 42.6, so the loss lay in salto_feedback's drawing.

## Cause

Each net of salto_feedback has one metal4 track above the device row, and the tracks were laid
in the order of their list, where VG stood beside fa and fa beside fb. The OTA's output VG thus
ran 500 um alongside its fa input and coupled 43.6 fF into it, and fb coupled another 50.7 fF.
fa is the tap of the VDDOD divider, about 34 kohm, so the coupling is a path from VG back to the
OTA's input that bypasses the pump: it raised |L| at 8 MHz from 0.31 to 0.49 and pulled the
phase at 4 MHz from -128 to -142 degrees. CFA, the 80 fF filter capacitor on fa, stood at the
far end of the row, so fa's track crossed the whole cell and carried another 100 fF to quiet
nets on top of CFA.

## Fix

- The tracks of salto_feedback are reordered. fb and fa now lie on either side of VSS, between
  SENSE and VREF, and VG runs among the OTA's own output nodes (o1, cz, ovg). fa to VG fell from
  43.6 to 0.37 fF and fb to fa from 50.7 to 4.4 fF.
- CFA is removed from the schematic and the layout. fa's wiring alone now carries 115 fF, more
  than CFA's 80 fF, so the tap keeps its ripple filter, and its track ends at the OTA's input
  pair instead of crossing the row.

## Result

Stability bench at tt, both cells extracted, bypass on, 2026-12-21:

| Drawing | 2.5 mA margin (deg) | 8.5 mA margin (deg) | V-to-I margin (deg) |
|---|---|---|---|
| schematic core, sign-off run | 51.2 | | 89.5 |
| first drawing | 40.1 | 40.7 | 83.1 |
| tracks reordered, CFA kept | 41.7 | 43.9 | 83.1 |
| tracks reordered, CFA removed | 46.7 | 48.9 | 83.1 |

The remaining 8 degrees below a run with every parasitic of salto_feedback removed (55.0 at
2.5 mA, scratch run of the same deck) is spread over the whole path. Removing the parasitics of
one group at a time gave these margins at 2.5 mA:

| Parasitics removed | Margin (deg) |
|---|---|
| none | 46.7 |
| fa's | 50.1 |
| the divider's inner nodes | 49.5 |
| the bias and V-to-I nodes | 49.2 |
| the OTA's inner nodes (o1, o1d, sa, sb, cz) | 47.6 |
| VG's | 46.0 |
| all of salto_feedback's | 55.0 |

No one net dominates. The stability row stays listed with the extracted figure (regulation
margin note).
