# salto_driver: IMOD DAC low at ss_cold

## Symptom

At code 24 the IMOD DAC gave 5.73 mA at ss_cold against 6 mA, an error of -4.4 to -4.5% over
VF 1.6 to 2.8 V, where the SALTO architecture's driver budget allows 4% (driver_block bench,
operating point with the data at its mean level, rail 0.85 V above VF, schematic,
2026-12-21). It was -1.6 to -1.7% at tt and -3.3 to -3.5% at slow_rclow and ss_hot.

## Cause

The IMOD units are the bias diode's own device (W = 4 um, L = 0.5 um) on NBDRV, so they track
it in threshold, but not in drain voltage. At ss_cold the diode in salto_bias sits at its gate
voltage, 0.88 V, while the units see only 0.45 V: the pair's tail rests at 0.50 V (the gate
common mode is 0.55·VDDP = 1.65 V and the 5 V pair needs 1.15 V of Vgs cold), and the code
switches take another 46 mV. The 4/0.5 device loses about 9% of its current per volt of Vds
near its gate voltage, and more below it, so the 0.43 V of difference costs the 4.5%. At tt
the units sit at 0.66 V against 0.84 V, and at ff_cold at 0.82 V against 0.84 V.

A cascode on the units cannot help, because the tail is already below the diode voltage, and
a longer diode would move every mirror on NBIAS.

## Fix

The IMOD units now take their gate from a local node, nbloc, in salto_driver. Two reference
units, MRB1 and MRB2 (4/0.5 each), are set to the current of the bias diode while their drains
sit where the units' drains sit. NBDRV itself, and with it NBIAS, the ITOT and IFLR units, is
unchanged.

| Device | Size | Role |
|---|---|---|
| MCP1 to MCP4 | nfet_01v8 4/0.5 each, gates on NBDRV | copy of the bias diode, 200 uA |
| MCC | nfet_01v8_lvt 320/0.5 | cascode that holds the copy's drain, x, at the diode voltage |
| MVD, MVC | nfet_01v8 4/0.5 and nfet_01v8_lvt 80/0.5, both diode-connected | give MCC's gate, vcas, one lvt Vgs above the bias diode's voltage |
| MPA, MPB, MPC | pfet_01v8_lvt, 50/6 fingers, 24, 12 and 6 of them, on VDD | mirror the copy into the replica (MPB) and into the vcas stack (MPC) |
| MSU | pfet_01v8 0.42/20 | start-up leak into vcas |
| MRP, MRN | nfet_g5v0d10v5 23.32/0.5, gates on INP and INN | replica of the Imod pair at 1:60 in current |
| MRS | nfet_01v8 3.2/0.15, gate on VDD | code switches of two units |
| MRB1, MRB2 | nfet_01v8 4/0.5 each | two units, gates on nbloc |
| CNL | cap_mim_m3_1 2 x 30 x 30 um | nbloc decoupling |

MPB's current meets the replica stack at nbloc, which is the gate of MRB1 and MRB2, so nbloc
settles where they carry the copy of IREF at the drain voltage of a unit. The copy is exact
only if its drain sits at the diode voltage, which is why MCC is there, with its gate one lvt
Vgs above a second diode (MVD) fed from the same mirror. The mirror runs from VDD with lvt
devices so that at ss_cold and VDD 1.71 V it leaves 0.86 V for MCC and the copy. A VDDOD
mirror was tried first: its 5 V PMOS lose several percent to the Vsd difference and, at ss
corners above about 1.5 V of Vsd, to impact ionisation, both of which move with VF.

The replica pair runs at half the real pair's current density. At its low Vds (nbloc is only
0.9 V) this puts the replica tail within 15 mV of the real tail at ss_cold. At the fast
corners the replica pair is in triode, because nbloc lies below the real tail, so the
reference units' drains are up to 70 mV under the units'. The mirror's own error adds to this
where VDD is high: MPA sits at its Vsg, about 0.7 V, and MPB at VDD less nbloc, about 1.0 V,
which gives the replica 0.6 to 0.8% more than the copy at tt and the fast corners. Together
they make Imod read up to 1.55% high at ff_cold.

The copy and the replica were first single units at 50 uA. Their offsets against the bias
diode and against the units then add to the diode's own, and with the kit's mismatch the
spread of the IMOD error at tt grew from 2.6% to 3.8% (one sigma, 40 seeds of the driver_block
operating point at VF 2.8 V, scratch runs, schematic), and the loop bench's 8 mismatch samples
at tt gave 5.414 mA of modulation least, against 5.4 mA. With four copy units and two replica
units the same 40 seeds give 2.8%, and the loop bench's 8 samples give 5.542 mA least with a
sigma of 0.173 mA (loop, tt, VF 2.8 V, schematic), where the README's run before the reference
gave 5.57 mA.

Without MSU the copy branch and the vcas stack have a second, zero-current state, each holding
the other off. MSU puts well under 1 uA into vcas. The reference draws 200 uA for the copy, 100
uA for the replica and 50 uA for the vcas stack from VDD, which adds about 0.63 mW at 1.8 V.
The PMOS put about 120 pF on their gate node, so the DACs come up more slowly after EN rises:
Imod is within 1% of its level 0.34 us after EN at tt and 0.74 us at ss_cold, and Itot, on the
ITOT reference of the same mirror, 0.59 and 0.86 us after it (driver_block deck with EN stepped
and the data at its mean level, VF 2.8 V, scratch runs, schematic).

## Result

| Run (driver_block, schematic, 2026-12-21) | Before | After |
|---|---|---|
| IMOD error at code 24, tt | -1.74% | +0.56 to +0.70% |
| IMOD error at code 24, ss_cold | -4.54% | -0.60 to -0.43% |
| IMOD error at code 24, slow_rclow | -3.49% | +0.09 to +0.27% |
| IMOD error at code 24, ff_cold | -0.21% | +1.42 to +1.55% |
| modulation at the junction, ss_cold (least over VF) | 5.76 mA | 5.84 mA |
| modulation at the junction, slow_rclow (least over VF) | 5.49 mA | 5.60 mA |

The error stays within -0.60 to +1.55% at all seven corners of the crossings configuration and
all three VF values. The "after" figures include the ITOT reference that the load step then
needed (ITOT Vds note), which leaves Imod as it was. The corner runs carry no mismatch.

## Open: start-up bench at tt

The startup bench at tt, VF 2.8 V, now gives a least top plate of -0.543 V, 11 ns after EN
rises, against -0.3 V. Before the references it gave +0.116 V (startup, tt, schematic, same
day, both runs). The deck starts from an operating point with the pump's cross-coupled
switches at their symmetric point, both top plates at 2.15 V in all these runs, and the first
edges decide which way the switches fall (pump start-up note, and the deck-state entry in
signoff/pending). With the references Itot is still below 0.1 uA 0.19 us after EN, while
the ITOT units used to sit on NBDRV, which is at 0.62 V 10 ns after EN, and the switches fell
the other way. A scratch run with the reference PMOS at L = 2 um, which come up about nine times
faster, gave -0.354 V 14 ns into the run, before EN and before any current of the references,
and -0.200 V after EN. The outcome follows how the switches leave the symmetric point rather
than a level that the driver sets, so the row is listed as missed with this cause, and the
deck's start from the symmetric point is the place to mend it.

## Taken out again

The references were merged and the whole sign-off run in a clean clone (2026-12-21, with the
core extracted in the channel's benches as well). The load step at tt and ff_cold refused its
window, and at tt VDDOD fell 0.6 V after the step. A rerun of the tt folder with the loop's
nodes saved showed why: the data is held at zero while ITOT goes from code 5 to 20 and IMOD
from 0 to 24 at the same instant, and the ITOT reference, with its 1.8 pF node and L = 6 um
mirror, brings Itot up far more slowly than the IMOD switches take it away. The VCSEL current
collapses for about 100 ns, the sensed anode and fb fall by 0.36 V, the OTA reads the rail as
far too high and drives VG up, and the pump stops. The same run also cost about 1.5 times the
CPU of the plain units. With salto_driver back on its plain units and everything else as in
that run, the same tt load step recovered in 0.76 us (loadstep, tt, VF 2.8 V, core extracted,
scratch worktree). salto_driver went back to the units on NBDRV, and the IMOD error at ss_cold
stays listed. A second attempt has to keep the references' answer to a code step as
fast as the switches, for example with the reference node held by a smaller capacitor and a
shorter mirror, and be run through the load step before it is merged.
