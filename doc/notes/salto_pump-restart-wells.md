# salto_pump: wells behind their p+ nodes at a clock stop and restart

## Symptom

With the pump clock stopped for 1 µs while EN stays high and then restarted (review clock-stop
deck, schematic, 2026-12-21, with the level-shifter keepers), junctions pass or reach the 0.3 V
budget at ss_cold, all of them a p+ node above the n-well it sits in.

| Junction | Device | When | ss_cold, VF 1.6 V | ss_cold, VF 2.8 V |
|---|---|---|---|---|
| top plate T2 over well w2 | MTP2 source | 22 ns after the restart, at the first full transfer | 0.28 V | 0.48 V |
| VDDOD over well w2 | MTP2 drain | 5 ns later | 0.25 V | 0.33 V |
| lsb and inb over well w2 | MSBP, MSUP | 22 ns after the restart | 0.37 V | 0.28 V |
| VDDOD over the hold well wh | MHOLD drain | 15 ns into the stop | below 0.15 V | 0.29 V |

At ff_cold every junction stays within 0.28 V at both VF values.

The figures recorded for the design review (0.50 to 0.72 V) were of a different kind. The review
script still took the top plates and VDDP against VDDOD, as if the transfer devices and the hold
device sat in a well on VDDOD. Since the transfer-well and lost-clock changes they sit in w1, w2
and wh, and those old differences are not junctions. Their largest at ff_cold and VF 1.6 V was
T2 0.50 V above VDDOD 12 ns after the restart, when T2 stood 0.11 V above its own well.

## Cause

While the clock is stopped the hold keeps VDDOD about 0.15 V below VDDP, and the VC floor keeps
VC near its running level (1.27 V at ss_cold, VF 2.8 V). At the first transfer after the
restart the top plate therefore starts about 1.4 V above VDDOD instead of the usual Iload·Rout.
Its well waits at VDDOD through MWB2 and follows the plate only through the weak MWA2, which is
weak on purpose (see the transfer-well note), so the plate runs ahead of it. The same well is
below VDDP during the whole stop, so the driver-input selectors, whose p+ nodes swing to VDDP,
start the restart already 0.15 V forward-biased.

At the stop the hold gate falls from VDDOD to VSS within a few nanoseconds. The gate of the
300 µm MHOLD couples the hold well down by about 0.5 V while VDDOD is still 0.6 V above VDDP at
ss_cold and VF 2.8 V, where MHWB, gated by VDDP, is barely on.

## On the pump with the wider level-shifter latch

Since the level shifter's latch PMOS went from 2 to 6 µm and the VDDP decoupling was added, the
same deck gives a larger figure at ss_cold and VF 2.8 V (schematic, 2026-12-21):

| Group | before the wider latch | now |
|---|---|---|
| transfer | 0.478 V, T2 over w2 | 0.547 V, T2 over w2 at 1.528 µs |
| hold | 0.292 V | 0.438 V, VDDOD over wh at 0.520 µs, 15 ns into the stop |
| driver | 0.282 V | 0.661 V, lsa over w1 at 1.522 µs |

The new largest figure comes from the hand-over at the restart. During the stop T1 is the high
plate and sits at VDDOD (2.84 V) with B1 at VDDP; T2 sits at VC (1.24 V). The hold releases about
15 ns after the clock resumes, and at ss_cold the release now lands 0.5 ns before a clock edge.
While hla has already fallen and hold is still rising, ina is fed from both lsa (low) and T1
(high) and sits at 1.4 V; it then follows lsa low, B1 falls to 0.18 V and T1 with it to 0.15 V,
and 0.5 ns later lsa rises again. This runt on B1 drags w1 from 2.83 to 2.33 V through the
junctions of the 20 µm transfer PMOS (about a fifth of T1's 2.7 V fall), while lsa and ina are
already back at VDDP, 3.0 V. The first full transfer 6 ns later is the one of the earlier record:
T2 steps from VC to VC plus VDDP, 0.83 V above VDDOD, and w2 follows it only through MWA2.

## Attempt: hold well tied to VDDP

The hold figure has a clear cause that one part could address. Nothing but junctions sets wh when
VDDOD is within a threshold of VDDP, so the fall of the hold gate at the stop couples wh down
by 0.5 V. The schematic's wh carries only the junctions of MHOLD and its two selectors, about
0.1 pF each side, so one 30 x 30 µm MIM unit (about 2 pF) from wh to VDDP should divide the kick
by about twenty, and should also pull wh up with the VDDP ramp in the sequence deck.

| Figure (schematic, 2026-12-21) | without | with the 2 pF unit |
|---|---|---|
| clock stop, ss_cold, VF 2.8 V: hold group | 0.438 V | 0.021 V |
| clock stop, ss_cold, VF 2.8 V: transfer / driver groups | 0.547 / 0.661 V | 0.465 / 0.616 V |
| sequence, tt: VDDP over wh during the ramp | 0.330 V at VDDP 0.98 V | 0.078 V |
| sequence, tt: VDDOD over wh | 0.177 V at 1.19 µs | 0.414 V at 4.59 µs, in steady running |
| sequence, tt: wh in steady running (VDDOD 3.76 V) | 3.67 V | 3.36 V |

The capacitor was taken out again. MHWB, gated by VDDP, turns on only once VDDOD is a threshold
above VDDP, and at tt VDDOD runs 0.46 V above VDDP, so in steady running wh is held by nothing
but the VDDOD junction; with 2 pF to VDDP it stays near VDDP and VDDOD forward-biases into it by
0.41 V. The clock-stop deck starts settled and did not show this. A well capacitor of either kind
needs a selector that holds wh at VDDOD whenever VDDOD is the higher, which the present pair
does not do within a threshold.

## Status

Not mended. Raising the transfer wells to VDDP through the hold gate was tried and dropped
(see the VDD-absent note: it forward-biased the high top plate at the stop), and so was the hold
well's capacitor to VDDP above. Lines to try are a slower fall of the hold gate, which would take
the coupling off the hold well, a hold-well selector that holds wh at VDDOD whenever VDDOD is
the higher, a hold release timed from a clock edge so that the hand-over cannot cut a runt, and
a transfer well that waits at the higher of VDDOD and VDDP during the stop and the first edges.
The rows stay missed and listed.
