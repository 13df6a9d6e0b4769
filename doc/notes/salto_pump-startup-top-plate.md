# salto_pump: top plate below VSS in the first cycles from rest

## Symptom

Starting from rest with EN, a top plate reached -0.37 V at tt and about -1.2 V at ff_cold in the first cycles (startup bench, schematic), against the -0.3 V junction budget.

## Cause

Two things set the first edges. The hold on VDDOD was released with EN, while the clock only started after the logic's synchroniser, so the driver's load pulled VDDOD below VDDP before the first edge and the flying capacitor over the high bottom plate was left charged negative. At ff_cold a second cause dominated: the startup deck's operating point leaves the cross-coupled switches at their symmetric point (both top plates at 1.96 V, the switches in a crowbar through VC), and when that resolves the switches' latch need not agree with the bottom plates. In the run at ff_cold it settled with T1 low over a high bottom plate, so Cfly1 held -3.6 V and T1 fell to -1.15 V at the first clock edge.

## Fix

The hold and the VG pull-up now stay on until the clock actually runs (the missing-clock detector of the lost-clock note), so VDDOD stays within about 0.2 V of VDDP up to the first edge. While the clock is stopped the bottom-plate drivers take their input from their own top plates instead of the level shifter, so whichever way the switches' latch has settled, each bottom plate sits on the same side as its top plate and the first edge is an ordinary one.

A weak NMOS pulling the top plate over the low bottom plate to VC was tried first. The operating point stays at the switches' symmetric point whatever such a device does, and the transient then resolves the latch the other way, so the device was dropped.

## Result

| Run (startup bench, VF 2.8 V, schematic, 2026-12-21) | least top plate from EN (V) | least top plate from 0 (V) | peak VDDOD from EN (V) | settling from the waveform (µs) |
|---|---|---|---|---|
| tt | 0.115 | 0.115 | 3.780 | 1.57 |
| ff_cold | -0.037 | -0.897 | 3.792 | 1.69 |

Both runs were refused by the bench's own window check at 7.98 µs (6.1 and 6.0 mV in 0.2 µs, see the well-wander note), so the post script printed no figure; the table is read from their waveforms with the post script's own functions. At tt the top plate now stays positive. At ff_cold the -0.897 V falls 25 ns into the run, 75 ns before EN rises, while the switches leave the symmetric operating point, and VDDOD peaks at 3.830 V at the same moment. From EN on the least top plate is -0.037 V. The core block bench, which starts from a supply ramp instead of an operating point, gives 0.134 V at tt. A start-up deck that begins with the switches on one side (a supply ramp, or initial conditions that agree with the bottom plates) would not show the event at 25 ns; that deck is not part of this block's files, so the event is listed rather than changed.

## The start-up deck from a supply ramp

After the LA's cascodes, the anti-windup clamp and the driver references of 2026-12-21, the
event came back on the operating point's side: the clean-clone run of that day gave -0.55 V at
tt and -0.71 V at ff_cold for review_startup_top_plate (startup bench, schematic core), and the
sign-off failed on that row. Which way the switches fall from their symmetric point follows
small changes anywhere in the channel, so the deck, not the pump, had to change. The start-up
deck now starts from rest with both supplies at zero and ramps VDD and VDDP over 50 ns
(benches/pins.inc, only where the deck starts from rest), and EN still rises at 0.1 us. The
operating point is then the trivial one and the switches take their side as the supplies rise.

| Run (startup, VF 2.8 V, schematic core, 2026-12-21) | least top plate (V) | settling (µs) | peak VDDOD (V) |
|---|---|---|---|
| tt | 0.000 | 1.43 | 3.776 |
| ss_cold | 0.000 | 1.84 | 3.765 |
| ss_hot | 0.000 | 1.87 | 3.767 |
| ff_cold | 0.000 | 1.35 | 3.783 |

No top plate goes below zero at any corner. The least value is the top plates' level at the
start, when the supplies are still at zero.
