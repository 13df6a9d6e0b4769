# Benches: review runs outside CI

Three decks in `benches/review/` cover the sequences that the sign-off benches do not: VDDP up
before VDD with EN strapped high, the pump clock stopped while enabled, and an open VCSEL. They
run from `benches/review.toml` through `make -f Makefile -f benches/review.mk review` and print
the peak VDDOD, the least top plate and the largest forward bias of the pump's junctions
(`benches/review/post_review.py`). The limits are the architecture's device-voltage budget
(VDDOD at most 4.5 V, no junction forward-biased past 0.3 V).

Each junction is taken against the well or substrate it sits in, in four groups that the post
script prints apart:

| Group | Junctions |
|---|---|
| substrate | n+ on VC, T1 and T2 |
| transfer | p+ on T1 and on VDDOD in well w1, the same for T2 in w2 |
| hold | p+ on VDDP and on VDDOD in the hold well wh |
| driver | bottom plates B1, B2 against VSS and VDDP; level shifter outputs lsa, lsb and driver inputs ina, inb against VSS, VDDP and the transfer wells |

Until this change the script took the top plates and VDDP against VDDOD. Those were the
junctions of the first pump, whose transfer and hold devices sat in a well on VDDOD; since the
transfer-well and lost-clock changes they sit in w1, w2 and wh, and the old differences are no
longer junctions. The clock-stop misses of 0.50 to 0.72 V recorded for the design review were of
that kind (see the restart note).

All figures below are from the schematic, 2026-12-21, on the pump with the VDD-absent hold,
the transfer-well pull-ups and the level-shifter keepers, and salto_ctrl with its power-on
clear. Runs on the pump before these changes are marked as such.

## VDDP before VDD, EN strapped high (R9)

VDDP ramps to 3.3 V at 0.1 µs in 0.1 µs, VDD follows 1 µs later, EN is tied to VDD through
50 ohm, and the board clock starts once VDD is up. The code pins rise with VDD. The run starts
from rest, so the logic's flops take whatever state the cells power up into.

| Figure (tt, VF 2.8 V) | pump and logic before | now |
|---|---|---|
| VDDOD while VDD is absent | 2.41 to 2.42 V | 3.30 V |
| VG while VDD is absent | 3.30 V | 3.30 V |
| least top plate | 0.000 V | 0.000 V |
| top plate over its transfer well | 0.89 V, VDDP ramp | 0.18 V |
| largest forward bias | 1.06 V, lsa over w1 during the VDDP ramp | 0.38 V, ina over w1 at VDDP 1.1 V |
| VDDP over the hold well | 0.33 V at VDDP 0.95 V | 0.33 V at VDDP 0.95 V |
| LOOP_ON | high at 1.24 µs after 2 CLKP edges | high at 1.517 µs after 16 CLKP edges |
| peak VDDOD | 3.78 V | 3.78 V |
| VDDOD at 1.3, 2.0 and 4.5 µs | 3.53, 3.35, 3.77 V | 3.29, 3.36, 3.77 V |

The pump is held while VDD is absent (VDD-absent note), and the logic is
cleared until VDD has settled, so the pump starts on the first CLKP edge after the clear and the
loop follows 16 edges later (power-on-clear note). Three figures stay above 0.3 V during the VDDP
ramp: a driver input floats 0.38 V above its transfer well and the hold well lags VDDP by
0.33 V, both at VDDP near 1 V where no 5 V device is on yet, and lsa passes its transfer well by
0.32 V at VDDP 1.7 V as the level shifter resolves. The rows stay listed.

## Pump clock stopped for 1 µs (R10)

The deck starts settled with idle data, runs the clock for 50 cycles, holds it low for 1 µs
while EN stays high, and resumes it in phase at 1.505 µs. Runs of 3.5 µs.

| Figure | ff_cold, VF 1.6 V | ff_cold, VF 2.8 V | ss_cold, VF 1.6 V | ss_cold, VF 2.8 V |
|---|---|---|---|---|
| VDDOD during the stop | 3.44 V | 3.44 V | 2.81 V | 2.85 V |
| peak VDDOD | 3.66 V | 3.93 V | 3.10 V | 3.94 V |
| least top plate | 0.197 V | 0.154 V | 0.074 V | 0.189 V |
| largest forward bias | 0.275 V | 0.266 V | 0.367 V | 0.478 V |
| where and when | lsb over w2, 5 ns after the restart | lsb over w2, 5 ns after the restart | lsb over w2, 22 ns after the restart | T2 over w2, 22 ns after the restart |
| transfer / hold / driver groups | 0.190 / 0.154 / 0.275 V | 0.193 / 0.161 / 0.266 V | 0.279 / 0.152 / 0.367 V | 0.478 / 0.292 / 0.282 V |
| largest, before the keepers | 0.486 V, lsb below VSS | 0.486 V, lsb below VSS | 0.483 V, lsb below VSS | 0.484 V, lsb below VSS |

The peak stays below 4.5 V and the hold keeps VDDOD within 0.19 V of VDDP during the stop. At
ff_cold the junction budget is now met at both VF values. Before the keepers the largest figure
was the level shifter's low output pushed below VSS at the first edge of the run and after the
restart (level-shifter note). At ss_cold the first full transfer after the restart, 22 ns after
it, leaves the top plate and the driver inputs above the transfer well, and at VF 2.8 V VDDOD
comes within 8 mV of the budget over the hold well 15 ns into the stop (restart note). The
ss_cold rows stay missed and listed.

### On the pump with the wider level-shifter latch

Since the level shifter's latch PMOS went from 2 to 6 µm and the VDDP decoupling was added, the
clock-stop figures have moved (schematic, 2026-12-21, VF 2.8 V unless stated):

| Figure | ff_cold | ss_cold | ss_cold, VF 1.6 V |
|---|---|---|---|
| peak VDDOD | 3.869 V | 3.814 V | 3.065 V |
| least top plate | 0.202 V | 0.152 V | 0.122 V |
| largest forward bias | 0.524 V, VDDP over wh at 1.517 µs | 0.661 V, lsa over w1 at 1.522 µs | 0.515 V, VDDP over wh at 1.519 µs |
| transfer / hold / driver groups | 0.265 / 0.524 / 0.252 V | 0.547 / 0.438 / 0.661 V | 0.291 / 0.515 / 0.330 V |

At ff_cold the hold well is kicked down at the stop (VDDOD 0.45 V over it at 0.511 µs) and stays
there, 0.52 V below VDDP, because VDDOD sits within a threshold of VDDP and neither selector
turns on. At ss_cold the restart's hand-over cuts a runt on B1 (restart note). The sequence
deck (R9) at tt gives the figures of its table unchanged but for lsa over w1, now 0.342 V.

On the pump with the mended level shifter (split-supplies note; schematic, 2026-12-22) the
sequence deck gives 0.380 V for a driver input over its well at VDDP 1.1 V and 0.330 V for the
hold well, as before, and lsb passes w2 by 0.366 V at VDDP 1.8 V while the level shifter
resolves; lsa stays within 0.288 V of w1. LOOP_ON rises on the 16th CLKP edge, at 1.517 µs.

### On the pump with the mended level shifter

With the pull-downs tripled, the latch PMOS at 9 µm, the keepers at 4 µm, matched clock phases
and the ceiling comparator's doubled tail (split-supplies note; schematic, 2026-12-22):

| Figure | ff_cold | ss_cold | ff_cold, VF 1.6 V | ss_cold, VF 1.6 V |
|---|---|---|---|---|
| peak VDDOD | 3.800 V | 3.898 V | 3.665 V | 3.065 V |
| least top plate | 0.222 V | 0.267 V | 0.236 V | 0.127 V |
| transfer / hold / driver groups | 0.297 / 0.524 / 0.223 V | 0.451 / 0.438 / 0.263 V | 0.311 / 0.513 / 0.229 V | 0.287 / 0.516 / 0.331 V |

The level shifter's outputs no longer set the largest figure at ss_cold and VF 2.8 V, where lsa
passed w1 by 0.661 V before. The hold well's 0.51 to 0.52 V remains the largest at three of the
four runs.

## Open VCSEL (R10)

The deck starts settled as the loop deck does at VF 2.8 V with idle data, with only the pad's
0.3 pF left on OUT, so the bond wire is open from the start. The driver pulls the anode up to the
rail, the sense follows, and the loop raises VDDOD until the over-voltage limiter or the VC
ceiling holds it. Runs of 3 µs.

| Figure (VF 2.8 V) | ff_cold | ss_cold |
|---|---|---|
| peak VDDOD | 4.463 V at 0.26 µs | 4.533 V at 0.29 µs |
| VDDOD held at (2.5 to 3 µs) | 4.02 V | 4.14 V |
| VC held at, and its peak | 0.87 V, 1.54 V | 1.45 V, 1.96 V |
| least top plate | 0.314 V | 0.516 V |
| largest forward bias | 0.192 V, VDDOD over w1 at 17 ns | 0.264 V, VDDOD over w2 at 22 ns |
| transfer / hold / driver groups | 0.192 / 0.161 / 0.172 V | 0.264 / 0.024 / 0.232 V |

On the pump before the lost-clock change the same deck gave 4.33 V at ff_cold and 3.98 V at
ss_cold. The pump just before this change gave 4.530 V at ss_cold, so the overshoot came with
the lost-clock pump and not with the present parts. At ss_cold VC climbs to 1.96 V before the
ceiling pulls it back to 1.45 V, and VDDOD passes the 4.5 V limit by 33 mV at 0.29 µs. The peak
row is missed at ss_cold and met at ff_cold. The junction budget is met at both corners; the
largest figures fall in the first 25 ns, where the forced settled levels meet the first edges.

### On the pump with the wider level-shifter latch

On the present pump (latch PMOS 6 µm, VDDP decoupling; schematic, 2026-12-21) the peak at
ff_cold is 4.338 V at 0.29 µs, with VC at most 1.39 V and held at 0.87 V (VDDOD
3.99 V). The largest forward bias is now 1.226 V, VDDOD over w2, at the first instant: the
operating point that starts the run, with no clock, leaves B1 and B2 at 2.4 and 2.3 V and w2 at
2.57 V, and the first edges drive VC to -0.39 V and T2 to -0.51 V. After 30 ns the largest is
0.359 V, VDDOD (4.34 V) over the hold well at 0.29 µs, where VDDOD is 0.74 V above VDDP, less
than a threshold, so neither hold-well selector is on (restart note).

At ss_cold the peak is 4.466 V at 0.37 µs, within the limit by 34 mV, and VC peaks at 1.88 V
before the ceiling holds it at 1.45 V (VDDOD 4.13 V from 2.5 to 3 µs). The largest forward bias is
0.247 V, VDDOD over w1 at 7 ns. VC climbs at about 1.65 V/µs and peaks 80 ns later and 80 mV
lower than in the run above. No change was made for this row.

The overshoot itself is the ceiling comparator's slew. By hand: RCB (0.35/150 µm, about 160 kohm
at ss_cold) gives MCBD, and so the tail MCT, about 10 µA, and cov must lift the 600 µm gate of
MCEIL, near 1 pF, by about a volt before the ceiling sinks any current, which takes some 90 ns;
in that time VC rises another 0.15 V and VDDOD follows. A wider tail would take the overshoot off if
the margin shrinks again; it was not needed here.

### On the pump with the mended level shifter

The new level shifter first raised the peak at ss_cold to 4.504 V. With the ceiling comparator's
tail doubled (split-supplies note) the peak is 4.460 V at ss_cold and 4.289 V at ff_cold, and
the largest forward bias is 0.233 V at ss_cold and, at ff_cold, 1.227 V at the first instant as
before, then 0.349 V of VDDOD over the hold well (schematic, 2026-12-22).

## Start-up bench from rest

The start-up deck (`benches/startup.sp`) has VDD up from its operating point, so the power-on
clear is already released there and the VDD-absent parts are idle. It was run again with this
change to check that nothing else moved (VF 2.8 V, schematic, 2026-12-21).

| Figure | tt | ff_cold | README before |
|---|---|---|---|
| startup_settle | 1.564 µs | 1.61 µs, read from the waveform | 1.56 µs at tt |
| startup_peak | 3.778 V | 3.833 V at 25 ns, 3.791 V from EN | 3.78 V at tt, 3.79 V at ff_cold |
| startup.top_min_v | 0.108 V | -0.899 V at 25 ns, -0.044 V from EN | -0.074 V least (ss_cold) |

At ff_cold the bench's own window check refused the run at 5.98 µs (VDDOD's clock average moved
15.1 mV in the 0.2 µs before it, the wander of the well-wander note), so the figures are read
from its waveform with the post script's functions. They match the start-up top-plate note
(-0.897 V at 25 ns from the deck's operating point, before EN rises, and -0.037 V and 3.792 V
from EN). At tt the figures are within 7 mV and 0.01 µs of the recorded ones.
