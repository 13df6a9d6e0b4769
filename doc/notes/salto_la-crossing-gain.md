# salto_la: gain short with low resistors when hot

## Symptom

Loaded by salto_coupler and the driver pair, the first cut of the LA gave 27.7 dB at 10 MHz
at tt but only 22.3 dB at fast_hot_low (ff, 85 C, VDD 1.71 V, low resistors) and 25.2 dB at
slow_rclow (ss, 85 C, VDD 1.71 V, low resistors), against the 26 dB of the SALTO
architecture's block budget (la_block bench, schematic, 2026-12-21). The sign-off corners pair
low resistors with cold only, so none of them showed it (27.97 dB at ff_cold). The gate swing
with 100 mV pp in stayed above 0.72 V pp (0.78 V at fast_hot_low), because the three stages
still limit.

## Cause

The first two stages used L = 0.15 um input pairs straight into their loads, and the pair's
output resistance was only about three times the load. At tt the stage-1 pair had gm 21.5 mS
and gds 1.2 mS, so its 830 ohm of output resistance sat in parallel with the 297 ohm load.
Hot, at ff, gds rises to 1.34 mS while gm falls, and the low resistor corner takes another 12%
off the load, so stage 1 dropped from 13.4 to 11.5 dB and stage 2 from 11.5 to 9.2 dB. Raising
the loads or the tail currents helps little at fast_hot_low, because the pair's own output
resistance then dominates: 40% more tail current in the first two stages gave only 25.1 dB
there (scratch copy of la_block, schematic).

## Fix

The first two stages now have a cascode on each side, an nfet_01v8_lvt with its gate on VDD.
The cascode divides the pair's output conductance by its own gain, so each stage gives about
gm·R whatever the corner does to gds. It also takes the wide stage-1 pair's drain capacitance
and stage 2's Miller capacitance off node a1, which had set the LA's slowest pole. The lvt
device keeps its source, the pair's drain, between 0.85 and 1.15 V over the corners, which
leaves the stage-2 pair at least 0.38 V of Vds (slow_rclow) at VDD 1.71 V and needs no bias
line. In limiting the conducting side's cascode enters triode. The deterministic jitter at the
driver pair's gates stays between 1.3 and 2.5 ps, against 1.6 to 2.2 ps before.

| Device | First cut | Now | Reason |
|---|---|---|---|
| M1P, M1N | W 480, L 0.15 | W 480, L 0.25 | gm/gds of the pair under the cascode |
| MC1P, MC1N | none | lvt W 80 (8 fingers), L 0.15, gate on VDD | cascode, small to keep a1 light |
| MT1 | 50 units, 2.5 mA | 53 units, 2.65 mA | gain at fast_hot_low, within the 12 mA |
| M2P, M2N | W 96, L 0.15 | W 112, L 0.17 | gm and gds of stage 2 |
| MC2P, MC2N | none | lvt W 60 (10 fingers), L 0.15, gate on VDD | cascode |
| M3P, M3N | W 160 | W 140 | lighter load on a2 |
| RS3 | 38 ohm | 49 ohm | zero of the last stage from 1.0 to 0.75 GHz, flatter response |

The cascodes give more gain than the budget needs at most corners, so the last stage's
degeneration takes some of it back for bandwidth. The sizes came from a coordinate search on
scratch copies of the la_block deck (operating point and .ac only, tt, fast_hot_low,
slow_rclow, ss_hot and ff_cold), which maximised the lower of the tt and ss_hot bandwidths with
at least 26.7 dB at each of them, at most 0.5 dB of peaking and at most 11.45 mA of quiescent
supply, and were then rounded. The loads and the other tails are unchanged.

## Results

la_block bench (benches/crossings/la.sp, judged by benches/crossings/crossings.toml),
schematic, 2026-12-21, before and after the fix. Every row of the bench is met at all seven
corners.

| Corner | Gain before (dB) | Gain now (dB) | Bandwidth before (GHz) | Bandwidth now (GHz) | Gate swing now (V pp) | Supply now (mA) | DJ now, 1 / 1.25 Gb/s (ps) |
|---|---|---|---|---|---|---|---|
| tt | 27.71 | 32.07 | 1.06 | 1.36 | 0.959 | 11.71 | 1.45 / 1.36 |
| ss_cold | 32.53 | 36.88 | 0.95 | 1.29 | 1.065 | 11.60 | 2.54 / 2.29 |
| fast_hot_low | 22.26 | 26.60 | 1.19 | 1.42 | 0.817 | 11.53 | 1.94 / 1.91 |
| fast_rchigh | 32.28 | 36.84 | 1.06 | 1.29 | 1.077 | 11.71 | 2.17 / 1.91 |
| slow_rclow | 25.15 | 27.06 | 1.06 | 1.46 | 0.810 | 11.45 | 1.92 / 1.86 |
| ss_hot | 30.29 | 33.06 | 0.91 | 1.24 | 1.110 | 11.54 | 1.54 / 2.04 |
| ff_cold | 27.97 | 31.55 | 1.21 | 1.51 | 0.808 | 11.84 | 1.61 / 1.30 |

The bandwidth rose by 19 to 38% at every corner, and the response peaks at most 0.34 dB above
its 10 MHz gain (ss_hot). The supply rose by 0.13 mA at ff_cold, the highest, to 11.84 mA
against 12. The coupler's figures did not move.

The channel, with the whole LA in it, met every row at the four sign-off corners and accepted
every window (`channel` bench, VF 2.8 V, schematic, 2026-12-21).

| Corner | Bit rate (Gb/s) | Modulation (mA) | DJ (ps) | Eye height (%) | Power (mW) |
|---|---|---|---|---|---|
| tt | 1 | 5.79 | 3.7 | 98.5 | 119.3 |
| tt | 1.25 | 5.81 | 7.8 | 96.6 | 118.8 |
| ss_hot | 1 | 5.76 | 5.4 | 98.9 | 103.2 |
| ss_hot | 1.25 | 5.76 | 7.5 | 97.3 | 103.3 |
| ss_cold | 1 | 5.78 | 19.9 | 98.7 | 101.3 |
| ss_cold | 1.25 | 5.79 | 20.5 | 97.3 | 101.2 |
| ff_cold | 1 | 5.81 | 7.1 | 97.2 | 136.3 |
| ff_cold | 1.25 | 5.82 | 9.6 | 96.0 | 135.4 |

Against the first cut's clean-clone run the channel's jitter fell at tt (8.8 to 3.7 ps at
1 Gb/s, 11.7 to 7.8 ps at 1.25 Gb/s) and rose at ss_cold (15.8 to 19.9 ps and 16.4 to
20.5 ps), where the LA's own share at the gates is 2.5 ps. The limit is 100 ps. A repeat of
the ss_cold run at 1 Gb/s with the first cut's LA gave 15.8 ps again, so the rise comes with the
new LA. It is duty-cycle distortion at the junction: the rising crossings lie 8.6 ps early and
the falling ones 8.3 ps late on average, against 6.2 and 6.6 ps with the first cut, while the
spread within each edge stays about 5 ps. At the gates the duty cycle is kept (0.09 ps of
rise-to-fall difference at ss_cold, la_block), so the difference is made in the driver from the
changed shape of the gate edges. At tt the same change made the channel's jitter smaller.

## What was tried first

Lengthening the stage-1 pair to L = 0.25 um and the stage-2 pair to L = 0.2 um, without
cascodes, gave 26.58 dB at fast_hot_low and 26.55 dB at slow_rclow but cost 13 to 22% of the
bandwidth (0.88 GHz at tt, 0.79 GHz at ss_hot). The same coordinate search without cascodes,
over widths, lengths, loads, degeneration and the split of the current, found nothing better
than 0.88 GHz at tt and 0.77 GHz at ss_hot with 26.4 dB at the worst corner. That change was not
applied at the time because the channel run at tt then refused its window by pump wander, which
reltol 5e-4 has since removed (simulator wander note).

## Run time

CPU minutes are the user time of `signoff sim ... -j 2` on the 8-core machine shared with three
other workers.

| Bench | tt | ss_cold | fast_hot_low | fast_rchigh | slow_rclow | ss_hot | ff_cold |
|---|---|---|---|---|---|---|---|
| la_block (2 runs) | 0.12 | 0.14 | 0.20 | 0.13 | 0.27 | 0.11 | 0.07 |
| channel (2 runs) | 10.4 | 20.7 with ff_cold | | | | 7.8 | 20.7 with ss_cold |
| channel, first cut's LA (1 run, 1 Gb/s) | | 3.8 | | | | | |

The scratch search took about 14 CPU minutes of single-corner .ac runs.
