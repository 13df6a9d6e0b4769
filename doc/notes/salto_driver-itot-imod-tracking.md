# salto_driver: ITOT and IMOD DACs track differently

## Symptom

The load-step bench holds a zero, so the VCSEL carries Itot - Imod: 2 mA at ITOT 5 and IMOD 0
before the step and, if the DACs track, 2 mA at ITOT 20 and IMOD 24 after it. The project row
review_loadstep_anode (shift of the mean V(OUT) across the step, at most 20 mV) gave -5.9 mV at
tt and -25.4 mV at ss_cold (loadstep bench, schematic, 2026-12-21). At ss_cold the anode's
slope at 2 mA is about 70 ohm, so the VCSEL lost about 0.36 mA across the step.

## Cause

The channel runs show which DAC moved. The modulation (IMOD 24) is 5.80 mA at tt and 5.79 mA at
ss_cold, but the level of a settled one (Itot) falls from 7.75 to 7.32 mA (channel bench, 1 Gb/s,
schematic). The IMOD unit is the bias diode's own device (W = 4 um, L = 0.5 um), so it tracks the
reference at every corner. The ITOT unit is a narrow W = 1.76 um device chosen to give 20 uA
from NBDRV, and its narrow-width threshold shift moves with the corner (18.5 to 20.7 uA per unit
over the corners, from the IFLR note), so Itot falls 5.5% at ss_cold while Imod does not.

## Fix

The ITOT unit is now the diode's own W = 4 um, L = 0.5 um device at 50 uA, and the mirror ratio
goes from 1:20 to 1:8 (MREF 20 fingers of 15/1.5 um against MOUT's 160), so the LSB stays
0.4 mA. RLS is cut from 2.0 to 0.8 um, so that the reference still sits near 1 V Vsd at code 20
with 2.5 times the current. The reference branch draws 1 mA from VDDOD at code 20 instead of
0.4 mA. The IFLR replica's bits 3 and 4 keep the narrow 1.76 um unit, so IFLR no longer follows
Itot exactly across corners.

## Result

| Run (schematic, 2026-12-21) | Before | After |
|---|---|---|
| loadstep, ss_cold, VF 2.8 V: vout_shift_mv | -25.1 mV | -10.0 mV |
| loadstep, ss_cold, VF 2.8 V: recovery | 1.13 us | 0.90 us |
| channel, tt, 1 Gb/s: modulation, jitter, eye height | 5.80 mA, 8.8 ps, 97.1% | 5.80 mA, 7.9 ps, 96.9% |
| channel, tt, 1 Gb/s: power | 116.2 mW | 119.4 mW |

Both runs are at reltol 5e-4 (wander note); the "before" load-step figures are from the same
setting.
