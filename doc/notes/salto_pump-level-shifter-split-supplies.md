# salto_pump: clock level shifter stuck with VDD low and VDDP high

## Symptom

With VDD at 1.71 V and VDDP at 3.6 V the clock level shifter never flipped. B1 and B2 stood
still, VDDOD sank to VDDP less the drop of the hold device, and the channel could not drive the
VCSEL. The pump bench of the crossing configuration (`pump_block`: EN raised 50 ns after an
operating point with EN low, VG held at 0 V through 1 kohm, 430 ohm load, 200 ns) counts no
bottom-plate edge at tt_1v71_3v6, tt_cold_1v71_3v6, ss_cold_1v71_3v6, ss_hot_1v71_3v6,
ff_cold_1v71_3v6 and fast_rchigh, with VDDOD 1.37 to 1.44 V under VDDP (schematic, 2026-12-22).
At tt_1v71_3v6 lsa rested at 2.25 V and lsb at 0 V. Every corner with VDD 1.89 V, or with VDDP
3.0 V, switched.

The sign-off corners pair the low ends of both supplies and the high ends of both, so no
sign-off run had a low core supply with a high pump supply. The crossing fast_rchigh has that
pairing, but its core bench starts settled and had last been run before the latch PMOS were
widened from 2 to 6 µm and the keepers added.

## Cause

The pull-downs MLSAN and MLSBN (8/0.5 µm) have their gates on the 1.71 V clock, about 1 V of
overdrive on a 5 V NMOS, against a latch PMOS (6/0.5 µm) with the whole of VDDP on its gate.
The high side has to come down past the trip point of the other side's PMOS and keeper before
the latch regenerates, and the 8 µm device could not get it there: the low node's keeper held
it at 0 V and the fought node stopped at 2.25 to 2.54 V. A lower VDD weakens the pull-down and
a higher VDDP strengthens the PMOS, so the margin was gone at that end of the ranges, most of
all cold.

## Fix

| Device | Before | Now | Why |
|---|---|---|---|
| MLSAN, MLSBN | 8/0.5 µm | 3 × 8/0.5 µm | win against the latch with margin |
| MLSAP, MLSBP | 6/0.5 µm | 9/0.5 µm | rising edge shortens the time both outputs are low |
| MLKA, MLKB | 2/0.5 µm | 4/0.5 µm | hold the low side against the pull-downs' larger gate charge |
| ck, ckb | ckb from CLKP through one inverter, ck from ckb | ck through two inverters, ckb through a pass gate (MCKTN, MCKTP) and an inverter (MCKCP, MCKCN) | both pull-downs switch at the same instant |

The wider pull-downs alone switch everywhere, but they load ck three times as much, and since ck
was made from ckb the level shifter then flipped 140 to 180 ps later after a CLKP rise than
after a fall. The two half-cycles were about 4.85 and 5.15 ns long, and the ripple rose by 1 to
2 mV. With
matched phases the half-cycles are within 9 ps of 5 ns at every corner run, against 19 to 48 ps
before. The latch PMOS then went to 9 µm, because the ripple followed the time in which both
outputs of the level shifter are low. A 12 µm PMOS with 32 µm of pull-down moved the ripple by
less than 1.5 mV either way, so the smaller pair was kept.

Three times the pull-down width is twice the 12 µm that already switches within the ranges. At
VDD 1.55 V, VDDP 3.8 V and -40 C, outside the ranges, 12 µm stood still on slow and on fast
transistors and 16 µm switched.

## Result

Settled core bench at 8.5 mA (a scratch copy of the crossing core bench with the bottom-plate
and level-shifter edges measured, schematic, 2026-12-22, the pump as drawn now):

| Corner, VF | Ripple before (mV pp) | Ripple now (mV pp) | Half-cycle before (ps) | Half-cycle now (ps) | Bottom-plate skew now (ps) |
|---|---|---|---|---|---|
| tt, 2.8 V | 41.46 | 41.28 | 4970 | 4998 | -3 |
| tt, 1.6 V | 43.13 | 43.57 | 4970 | 4998 | -2 |
| ff_cold, 2.8 V | 61.40 | 60.79 | 4981 | 4998 | -3 |
| ff_cold, 1.6 V | 64.49 | 63.34 | 4985 | 4998 | -4 |
| ss_cold, 2.8 V | 33.92 | 33.42 | 4972 | 5000 | 0 |
| ss_cold, 1.6 V | 35.00 | 34.72 | 4974 | 4996 | 4 |
| ss_hot, 2.8 V | 27.91 | 27.77 | 4952 | 4995 | -4 |
| ss_hot, 1.6 V | 29.71 | 29.27 | 4957 | 4994 | 2 |
| tt_1v71_3v6, 2.8 V | stuck | 46.53 | stuck | 4998 | -4 |

The ripple is lower than before everywhere but at tt and VF 1.6 V, where the rail rests on the
VC floor and the ripple is 0.44 mV higher. The bottom-plate skew was -5 to 3 ps before. The
delay from the falling to the rising output of the level shifter fell from 215 to 163 ps at tt
and from 289 to 215 ps at ss_hot, and the VDDP current is unchanged within 0.1 mA. In the pump
bench every one of the 28 crossing corners now counts ten edges of each bottom plate in the last
100 ns, and the lowest excursion of lsa or lsb below VSS is 0.18 V (tt_hot_1v89_3v0), the same
as the old level shifter's worst on the corners where it ran.

## Open VCSEL

With the new level shifter the open-VCSEL review deck at ss_cold and VF 2.8 V peaked at
4.504 V, past the 4.5 V limit of the SALTO architecture, where the pump before it gave 4.466 V.
The overshoot is the VC ceiling comparator's slew (review-runs note): its tail carried 10 µA,
and cov has to lift the gate of MCEIL by about a volt before the ceiling sinks current. RCB,
which sets that tail, went from 0.35/150 to 0.35/75 µm, so the tail carries about 20 µA. The
peak is then 4.460 V at ss_cold and 4.289 V at ff_cold (review deck, schematic, 2026-12-22);
with RCB at 0.35/100 µm it was 4.490 V at ss_cold. The ceiling's threshold is set by the csum
divider against VREF and did not move: the crossing core bench still regulates at every corner
(crossing note).

## Layout

The pull-downs are drawn as three 8 µm fingers each beside their latch PMOS and keepers in each
half, and the pass gate and the ckb inverter stand with the clock inverters on the axis. The
device row grew by 31.5 µm, so salto_pump is now 2049 by 427 µm (0.876 mm2) and salto_core 2049
by 614 µm (1.259 mm2). The rails' figures moved by at most 0.04 ohm (VDDP 3.29, VSS 3.25, VDDOD
2.74, VC 2.89 ohm; rails bench, project's extraction). LVS matches and both DRC decks are clean
for salto_pump, salto_feedback and salto_core (`signoff run signoff/core.toml --only
lvs,pex,drc`, 2026-12-22).
