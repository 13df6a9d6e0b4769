# salto_pump: efficiency against the 45% stretch goal

The stretch row asks for 45% at tt and VF 2.8 V. The doubler's bound is VDDOD/(2·VDDP), 57% at 3.78 V and 3.3 V. The rest is lost in the bottom-plate drivers, which draw about 9 mA from VDDP, most of it at the edges, and in the reverse flow through the switches while the top plates cross.

## Baseline

37.2% (loop bench, tt, VF 2.8 V, schematic, first cut with 100 pF flying capacitors, 210/600 µm switches and 1800/560 µm final drivers).

## Attempt 1 of 3

The ceiling work first widened the switches to 420/1000 µm and the flying capacitors to 120 pF, which lowered the efficiency to 34.2% (loop bench, tt, VF 2.8 V, schematic, 2026-12-21). The attempt then aimed at the drivers, in the core block bench at tt, VF 2.8 V, 8.6 mA (schematic, 2026-12-20), where the same design gives 35.2%.

| Change | Efficiency (%) | Rout (ohm) |
|---|---|---|
| none (this design) | 35.2 | 60.0 |
| break-before-make: the last predriver split in two, fast to turn each final device off and slow to turn it on (240/20 and 60/80 µm) | 33.5 | 74.8 |
| break-before-make, milder (300/40 and 90/100 µm) | 34.4 | 65.7 |
| last two driver stages scaled to 0.7 | 37.2 | 64.6 |

Break-before-make made both figures worse: the slower bottom-plate edges lengthen the time both top plates spend near the crossing, and the reverse flow through the switches there costs more than the drivers' crowbar current saved. Smaller drivers gain 2 points but give back 4.6 ohm of output resistance, which the VC ceiling's margin at ss_hot cannot spare. Neither change was kept.

## Status

34.2% at tt, VF 2.8 V (loop bench, schematic, 2026-12-21), one attempt of three made. The row gates nothing. The losses that remain are at the crossing, so a further attempt would separate the transfer switches' gates from the top plates (a non-overlapping drive) rather than trim the drivers.

## Attempt 2

The level shifter's latch PMOS went from 2 to 6 µm so that its rising edge keeps pace with the
drawn wiring (extracted-pump note), which also shortens the skew between the bottom plates. The
loop bench at tt and VF 2.8 V then gives 35.7% (schematic, reltol 5e-4, 2026-12-21), 41.7% at
ss_cold and 41.2% at ss_hot. The row stays short of 45% at tt.

## The compact pump

With the compact pump and its VDDP decoupling, the loop bench at tt and VF 2.8 V gives 35.5% on
the schematic (loop bench, 2026-12-21) and 32.8% with salto_pump extracted with capacitance only
(scratch copy of the channel's configuration, 2026-12-21). The 2.7 points are the wiring's
capacitance on the level shifter, the driver chain and the plates. With the rails' resistance
in the extraction the loop window was refused, because the pump no longer regulates at its
target (rail-resistance note), so no figure exists for that netlist yet.
