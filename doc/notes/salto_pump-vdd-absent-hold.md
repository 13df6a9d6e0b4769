# salto_pump: hold undriven while VDD is absent

## Symptom

With VDDP up 1 µs before VDD and EN strapped high, VDDOD rested at 2.42 V while VDD was absent,
0.88 V below VDDP (review sequence deck, tt, schematic, pump with the lost-clock detector). The
hold on VDDOD was off, and the bottom-plate drivers and the transfer wells were left to whatever
state the ramp of VDDP put them in. During the ramp a top plate rose 0.89 V
above its transfer well, and the level shifter's and drivers' p+ nodes rose up to 1.06 V above
the same wells. On the pump before the lost-clock change, VDDP was forward-biased 0.8 V into
the hold device's well for the whole time VDD was off and a top plate fell to -0.72 V.

## Cause

The hold's level shifter is driven by run and its complement, both from the VDD domain. With VDD
absent both pull-downs are off, the shifter's latch keeps whatever state the ramp leaves, and in
this run it came up with the hold off. The well selectors then see VDDOD far below VDDP. When
VDDP passes about 1.8 V the aligner resolves the two driver chains, one bottom plate steps up by
about 1.2 V within a few nanoseconds, and its top plate follows while the transfer well, tied to
it only through the weak MWA, stays low.

## Fix

Three small VDDP-domain parts, all released by VDD's presence:

| Device | Type | W/L (µm) | Nets (d g s b) | Role |
|---|---|---|---|---|
| MNVP | pfet_g5v0d10v5 | 0.42/1 | novdd VDD VDDP VDDP | pulls novdd to VDDP while VDD is low |
| MNVN | nfet_g5v0d10v5 | 1/0.5 | novdd VDD VSS VSS | clears novdd once VDD is up |
| MHDN | nfet_g5v0d10v5 | 2/0.5 | hold novdd VSS VSS | turns the hold on while VDD is absent |
| MNBP | pfet_g5v0d10v5 | 1/0.5 | novddb novdd wh wh | inverter for the well pull-ups, from the hold well |
| MNBN | nfet_g5v0d10v5 | 1/0.5 | novddb novdd VSS VSS | |
| MWP1 | pfet_g5v0d10v5 | 8/0.5 | w1 novddb VDDP w1 | raises transfer well 1 to VDDP while VDD is absent |
| MWP2 | pfet_g5v0d10v5 | 8/0.5 | w2 novddb VDDP w2 | the same for well 2 |

All are nf 1, m 1. With the hold on, MVGH holds VG at VDDP and the bottom-plate drivers take
their inputs from their own top plates, as in the lost-clock case, so the pump powers up in the
same state that a stopped clock leaves. Once VDD is up novdd is low and the new parts are idle;
the run and runb pull-downs take the hold over, and the lost-clock detector keeps it on until
CLKP runs. MNVP's gate on VDD leaves it barely on with VDD present, so it leaks 3.4 µA from
VDDP at tt, 6.9 µA at ff_cold and 0.65 µA at ss_cold (scratch runs of the two devices,
schematic, 2026-12-21). At L 4 µm the leak was 1.3 µA at ff_cold, but novdd then lagged VDDP far
enough during the ramp to turn MNBP on, which switched the well pull-ups off, and lsa rose
0.59 V above w1.

The well pull-ups were first gated by the hold itself. That also pulled the wells towards VDDP
whenever the clock stopped, and at ss_cold and VF 2.8 V, where VDDOD is 0.8 V above VDDP when the
clock stops, the high top plate was forward-biased 0.33 V into its well. In the settled decks the
operating point, which has no clock, started the wells at VDDP and gave 0.77 V in the first
nanosecond. Gated by novddb they act only without VDD. Their width is a compromise: at 4 µm the
wells lagged VDDP by 0.7 V once the level shifter's keepers (level-shifter note) made it resolve
at VDDP 1.6 V, and at 16 µm their extra capacitance let VDDOD pass a well by 0.33 V at the first
pump edges.

MNBP first took its source from VDDP. A PMOS whose gate sits at VDDP turns on once its drain,
here the well, rises a threshold above VDDP, and in the open-VCSEL deck at ss_cold (VDDOD 4.5 V
against VDDP 3.0 V) the pull-ups then drained the wells, so VDDOD passed a transfer well by
0.45 V against 0.27 V on the pump without them. MNBP now takes its source and well from the hold
well, the higher of VDDP and VDDOD, so the pull-ups' gates follow the rail.

## Result

Review sequence deck, tt, VF 2.8 V, schematic, 2026-12-21:

| Figure | before | after |
|---|---|---|
| VDDOD while VDD is absent | 2.42 V | 3.30 V (VDDP) |
| least top plate | 0.000 V | 0.000 V |
| top plate over its transfer well | 0.89 V, VDDP ramp | 0.18 V |
| driver p+ node over a transfer well | 1.06 V, VDDP ramp | 0.38 V at VDDP 1.1 V, 0.32 V at 1.7 V |
| VDDP over the hold well | 0.33 V at VDDP 0.95 V | 0.33 V at VDDP 0.95 V |
| LOOP_ON release | 2nd CLKP edge | 16th CLKP edge (power-on clear, salto_ctrl note) |

Three ramp figures stay just above the 0.3 V budget. Two fall at VDDP near 1 V, where no 5 V
device is yet on, so the wells can only follow VDDP through their diodes. The third is lsa
passing w1 as the level shifter resolves at VDDP 1.7 V, while the pull-up is still catching up. Widening MHWA fourfold
lowered the hold-well figure by 14 mV only and was taken back. The loop deck at tt and VF 2.8 V
still regulates from its settled start with the new parts, run with the well pull-ups at
4 µm and MNBP still on VDDP (headroom 0.946 to 0.995 V, 5.79 mA
modulation, 49 mV ripple, 34.1% efficiency, schematic, 2026-12-21).

## Attempt: driver inputs pulled to VSS

On the present pump (level-shifter latch PMOS 6 µm, VDDP decoupling) the sequence deck gives the
same three ramp figures: ina and inb 0.380 V over their wells at VDDP 1.08 V, lsa 0.342 V over
w1 at VDDP 1.71 V and VDDP 0.330 V over the hold well at VDDP 0.98 V (tt, VF 2.8 V, schematic,
2026-12-21).

The largest of them is a floating gate. Below a threshold no device drives ina or inb, and the
first driver inverter's gate rides up with VDDP through MDA0P's gate capacitance to about
0.47 VDDP, while the transfer wells stay near 0.1 V, held by the transfer PMOS's junctions to T1
and VDDOD and by their 0.7 pF. By hand, the coupled current is some 15 fF times 33 V/µs, about
0.5 µA, so a resistor of about 140 kohm to VSS (RINA and RINB, res_high_po 0.35/150 µm, the unit
of RCB) should keep each input within 0.1 V of VSS until a selector drives it, and costs about
12 µA each from VDDP in steady running.

| Figure (sequence, tt, VF 2.8 V, schematic, 2026-12-21) | without | with RINA, RINB |
|---|---|---|
| ina, inb over their wells | 0.380 V at VDDP 1.08 V | 0.17 V, in steady running |
| lsa over w1 | 0.342 V at VDDP 1.71 V | 0.331 V at VDDP 1.04 V |
| lsb over w2 | 0.329 V at VDDP 1.04 V | 0.661 V at VDDP 2.74 V |
| VDDP over the hold well | 0.330 V | 0.331 V |
| LOOP_ON release | 16 edges, 1.517 µs | 16 edges, 1.517 µs |
| clock stop, ss_cold, VF 2.8 V: largest | 0.661 V, lsa over w1 | 0.443 V, lsa over w1 |

The inputs now stay below 0.06 V through the ramp, but with the inputs held low the drivers come up
with B2 low, so T2 is low and MWB2 ties w2 to VDDOD, which the 450 pF load keeps at 1.5 V
while VDDP is already at 2.7 V. MWP2 (8 µm) loses that fight against MWB2 (20 µm), and lsb, at
VDDP, stands 0.66 V over w2. The resistors were taken out again. The ramp figures need the
transfer wells to reach VDDP whatever state the plates come up in, which a pull-up that MWB can
overpower does not give.
