# salto_driver: IFLR replica spread across corners

## Symptom

The IFLR replica was first built from nfet_01v8 units of W = 0.58 µm, L = 2 µm, which give 2.5 µA (an eighth of the ITOT LSB) from NBDRV at tt. At ss and -40 C its code-20 current was 46.5 µA and at ff and -40 C 56.5 µA (schematic), while Itot/160 stayed between 46 and 50 µA.

## Cause

The long units do not track the W = 4 µm, L = 0.5 µm reference diode. Their current against the 50 µA reference moved from 2.24 to 2.86 µA across the corners (about ±12%), whereas the ITOT unit (W = 1.76 µm, L = 0.5 µm) moved from 18.5 to 20.7 µA.

## Fix

Bits 3 and 4 of the replica now use the ITOT unit itself (one and two copies, 20 and 40 µA). Only bits 0 to 2 keep the long units. At code 20 four fifths of IFLR then comes from devices that match the ITOT DAC.

## Result

At code 20 the replica gives 48.3 µA at tt, 45.5 µA at ss and -40 C and 50.6 µA at ff and -40 C (schematic), against Itot/160 of 49.2, 46.1 and 50.0 µA.
