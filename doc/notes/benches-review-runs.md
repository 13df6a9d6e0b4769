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

The pump is held from the moment VDDP can turn a device on (VDD-absent note), and the logic is
cleared until VDD has settled, so the pump starts on the first CLKP edge after the clear and the
loop follows 16 edges later (power-on-clear note). Two figures stay above 0.3 V, both while
VDDP is near 1 V and no 5 V device is on yet: a driver input floats 0.38 V above its transfer
well, and the hold well lags VDDP by 0.33 V. The rows stay listed.

## Pump clock stopped for 1 µs (R10)

The deck starts settled with idle data, runs the clock for 50 cycles, holds it low for 1 µs
while EN stays high, and resumes it in phase at 1.505 µs. Runs of 3.5 µs.

| Figure | ff_cold, VF 1.6 V | ff_cold, VF 2.8 V | ss_cold, VF 1.6 V | ss_cold, VF 2.8 V |
|---|---|---|---|---|
| VDDOD during the stop | 3.43 V | 3.44 V | 2.81 V | 2.85 V |
| peak VDDOD | 3.66 V | 3.93 V | 3.10 V | 3.95 V |
| least top plate | 0.196 V | 0.144 V | 0.088 V | 0.161 V |
| largest forward bias | 0.276 V | 0.272 V | 0.368 V | 0.478 V |
| where and when | lsb over w2, first edge after the restart | lsa over w1, restart | lsb over w2, restart | T2 over w2, restart |
| transfer / hold / driver groups | 0.190 / 0.093 / 0.276 V | 0.192 / 0.100 / 0.272 V | 0.281 / 0.102 / 0.368 V | 0.478 / 0.323 / 0.282 V |
| largest, before the keepers | 0.486 V, lsb below VSS | 0.486 V, lsb below VSS | 0.483 V, lsb below VSS | 0.484 V, lsb below VSS |

The peak stays below 4.5 V and the hold keeps VDDOD within 0.19 V of VDDP during the stop. At
ff_cold the junction budget is now met at both VF values. Before the keepers the largest figure
was the level shifter's low output pushed below VSS at the first edge of the run and after the
restart (level-shifter note). At ss_cold the first full transfer after the restart, 22 ns after
it, leaves the top plate and the driver inputs above the transfer well, and at VF 2.8 V VDDOD
also passes the hold well 15 ns into the stop (restart note). Those stay missed and listed.

## Open VCSEL (R10)

The deck starts settled as the loop deck does at VF 2.8 V with idle data, with only the pad's
0.3 pF left on OUT, so the bond wire is open from the start. The driver pulls the anode up to the
rail, the sense follows, and the loop raises VDDOD until the over-voltage limiter or the VC
ceiling holds it. Runs of 3 µs.

| Figure (VF 2.8 V) | ff_cold | ss_cold |
|---|---|---|
| peak VDDOD | 4.452 V at 0.26 µs | 4.528 V at 0.30 µs |
| VDDOD held at (2.5 to 3 µs) | 4.02 V | 4.13 V |
| VC held at | 0.87 V | 1.45 V |
| least top plate | 0.311 V | 0.519 V |
| largest forward bias | 0.192 V, VDDOD over w1 at 17 ns | 0.449 V, VDDOD over w1 at 0.297 µs |
| largest forward bias after 1 µs | 0.19 V | 0.22 V |

On the pump before the lost-clock change the same deck gave 4.33 V at ff_cold and 3.98 V at
ss_cold. At ss_cold VDDOD now overshoots the limit by 28 mV while VC climbs to 1.86 V, 0.4 V
above the level at which the ceiling then holds it, and at the top of that overshoot VDDOD
passes a transfer well by 0.45 V. Both rows are missed at ss_cold and met at ff_cold.
