# salto_la: gain short with low resistors when hot

## Symptom

Loaded by salto_coupler and the driver pair, the LA gave 27.7 dB at 10 MHz at tt but only
22.3 dB at fast_hot_low (ff, 85 C, VDD 1.71 V, low resistors) and 25.2 dB at slow_rclow (ss,
85 C, VDD 1.71 V, low resistors), against the 26 dB of the SALTO architecture's block budget
(la_block bench, schematic, 2026-12-21). The sign-off corners pair low resistors with cold
only, so none of them showed it (27.97 dB at ff_cold). The gate swing with 100 mV pp in stayed
above 0.72 V pp (0.78 V at fast_hot_low), because the three stages still limit.

## Cause

The first two stages use L = 0.15 um input pairs, whose output resistance is only about three
times the load. At tt the stage-1 pair has gm 21.5 mS and gds 1.2 mS, so its 830 ohm of output
resistance sits in parallel with the 297 ohm load. Hot, at ff, gds rises to 1.34 mS while gm
falls, and the low resistor corner takes another 15% off the load, so stage 1 drops from
13.4 to 11.5 dB and stage 2 from 11.5 to 9.2 dB. Raising the two loads by 25% gave only
0.9 dB a stage at fast_hot_low, because the pair's own output resistance then dominates.

## Fix, not yet made

The stage-1 pair is lengthened to L = 0.25 um and the stage-2 pair to L = 0.2 um, at the same
widths and currents. The loads, tails and the last stage are unchanged. The figures below were
run on the schematic with this change (la_block bench, benches/crossings/la.sp, 2026-12-21).

| Corner | Gain before (dB) | Gain after (dB) | Bandwidth before (GHz) | Bandwidth after (GHz) | DJ at the gates, 1 Gb/s, after (ps) |
|---|---|---|---|---|---|
| tt | 27.71 | 31.40 | 1.06 | 0.88 | 1.73 |
| ss_cold | 32.53 | 35.42 | 0.95 | 0.81 | 1.68 |
| ss_hot | 30.29 | 32.14 | 0.91 | 0.79 | 1.71 |
| ff_cold | 27.97 | 31.21 | 1.21 | 0.99 | 1.91 |
| fast_hot_low | 22.26 | 26.58 | 1.19 | 0.96 | 2.07 |
| fast_rchigh | 32.28 | 36.14 | 1.06 | 0.82 | 1.77 |
| slow_rclow | 25.15 | 26.55 | 1.06 | 0.95 | 2.09 |

The longer pairs cost 13 to 22% of small-signal bandwidth. The deterministic jitter at the
driver pair's gates fell at every corner (1.89 to 1.73 ps at tt, 1.99 to 1.71 ps at ss_hot),
because the stages limit harder, and at 1.25 Gb/s it is 1.21 to 1.71 ps. The supply current is
unchanged at 11.3 to 11.7 mA.

## Status

The change is drawn up and not applied. With it, the channel run at tt (1 Gb/s, VF 2.8 V,
schematic, 2026-12-21) refused its window at 1.01 us, because the 10 ns average of VDDOD moved
5.3 mV in the 0.2 us before it, against 5 mV. The same run without the change moved 3.9 mV and
gave 5.80 mA, 8.8 ps and 97.1%. The mean VDDOD was 3.7827 V in both runs, so the refusal is the
pump's wander (the channel_windows item in signoff/pending) crossing the limit when the data
timing shifts slightly, and not a fault of the LA. Applying the change would leave function_tt
and the tt eye rows unmeasured, so the LA keeps its L = 0.15 um pairs until the wander is
reduced at its cause, and the gain rows at fast_hot_low and slow_rclow stay listed as missed.

The longer pairs also move the small-signal bandwidth further from the 1.2 GHz at ss_hot of
the bandwidth note (0.79 GHz with the change, 0.91 GHz without). The architecture judges the
bandwidth by the eye rows at 1.25 Gb/s, which the channel runs do not measure yet.
