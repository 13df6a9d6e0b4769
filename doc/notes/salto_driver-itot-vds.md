# salto_driver: Itot low once Imod was mended

## Symptom

With the IMOD units on their own reference (driver IMOD note), the load-step bench at ss_cold
missed review_loadstep_anode: the mean V(OUT) moved -20.7 mV across the step at VF 2.8 V
against 20 mV, where it had moved -10.0 mV before (loadstep, ss_cold, schematic, 2026-12-21).
The recovery grew from 0.90 to 1.16 us.

## Cause

The step holds a zero, so the VCSEL carries Itot - Imod, and the row only holds while both DACs
err alike. They no longer did. The ITOT units are the bias diode's 4/0.5 device too, but they
sit under the 5 V cascode MTC, whose gate is on VDD. At code 20 MTC needs 1.27 V of Vgs at tt
and 1.32 V at ss_cold, so tcas rests at 0.53 and 0.39 V, and after the code switches the units
see 0.45 and 0.32 V against the diode's 0.84 and 0.88 V (operating point, VF 2.8 V). The units
then gave 47.8 and 46.5 uA instead of 50, so Itot was 4.5 and 7% low before the 1:8 mirror,
which itself gives 2% more. Imod was low by a similar amount at ss_cold, which hid this.

## Fix

The ITOT units take their gate from nbtot, a second output of the IMOD reference's mirror.

| Device | Size | Role |
|---|---|---|
| MPT | pfet_01v8_lvt 300/6 on VDD, gate pg | a 50 uA copy of IREF from the IMOD reference's mirror |
| MRTC | nfet_g5v0d10v5 3/0.5, gate on VDD | MTC replica |
| MRTS | nfet_01v8 1/0.15, gate on VDD | code switch of one ITOT unit |
| MRTB | nfet_01v8 4/0.5, gate nbtot | one ITOT unit |
| CNT | cap_mim_m3_1 30 x 30 um | nbtot decoupling |

MRTC runs at two thirds of MTC's current density at code 20. Its drain is at nbtot, about
0.85 V, while MTC's drain, pref, moves from 0.8 to 2.1 V as VF goes from 1.6 to 2.8 V at the
least headroom, and MTC's Vgs falls by about 60 mV with it. The lower density sets the replica
between the two ends, so Itot in the crossings bench runs from 1.2% low at VF 1.6 V to 0.1%
high at VF 2.8 V at ss_cold. The replica matches code 20. At lower codes MTC needs less Vgs,
tcas rises and the units give slightly more than the reference, which is why the load step now
shifts the anode upwards.

The IFLR replica stays on NBDRV, so its current is unchanged (48.2 uA at tt, 44.8 uA at
ss_cold, code 20), but it no longer follows Itot/160: it is now 5 to 6% under it at tt and 10
to 11% under it at ss_cold, against 0 to 1% and 4 to 5% before (operating point, driver_block
deck, VF 1.6 and 2.8 V). The pump's VC floor is set from IFLR, so at VF 1.6 V the floor now
sits about 25 mV lower for the load than it did.

MPT adds a 50 uA branch, so the two references draw 0.4 mA from VDD in all. Itot itself rises
by about 5% at tt, and the channel's power at tt with it (below).

## Result

| Run (schematic, 2026-12-21) | IMOD reference only | IMOD and ITOT references |
|---|---|---|
| loadstep, ss_cold, VF 2.8 V: vout_shift_mv | -20.7 mV | +10.0 mV |
| loadstep, ss_cold, VF 2.8 V: recovery | 1.16 us | 0.86 us |
| driver_block, Itot in a settled one, least over the corners | 7.19 mA | 7.72 mA |
| driver_block, Itot in a settled one, ss_cold | 7.40 mA | 7.90 mA |

The channel bench at 1 Gb/s and VF 2.8 V, schematic, same day:

| Corner | Neither reference (tracking note) | IMOD reference only | Both references |
|---|---|---|---|
| tt: modulation, jitter, eye height | 5.80 mA, 7.9 ps, 96.9% | 5.90 mA, 10.6 ps, 98.5% | 5.89 mA, 9.3 ps, 98.4% |
| tt: power | 119.4 mW | 119.5 mW | 123.0 mW |
| ss_cold: modulation, jitter, eye height | | | 5.90 mA, 15.7 ps, 98.7% |

The "IMOD reference only" runs had the first, single-unit copy and replica of the IMOD
reference (driver IMOD note). Jitter differed by up to 1.8 ps between two windows of one run
(later-window note), so the spread of 7.9 to 10.6 ps at tt is not read as an effect of the
references. Every channel row was met and every window accepted in these runs.

## Taken out again

The ITOT reference was taken out with the IMOD reference, for the reason given in the driver
IMOD note: its slow answer to the load step's code change let Itot lag Imod by about 100 ns.
