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

The IMOD units now take their gate from a local node, nbloc, in salto_driver. A reference unit
MRB (4/0.5) is set to the current of the bias diode while its drain sits where the units'
drains sit. NBDRV itself, and with it NBIAS, the ITOT and IFLR units, is unchanged.

| Device | Size | Role |
|---|---|---|
| MCP | nfet_01v8 4/0.5 | copy of the bias diode on NBDRV |
| MCC | nfet_01v8_lvt 80/0.5 | cascode that holds MCP's drain at the diode voltage |
| MCP2, MCC2 | as MCP and MCC, both diode-connected | give MCC's gate, vcas, one diode voltage above the bias diode's |
| MPA, MPB, MPC | pfet_01v8_lvt 300/6 on VDD | mirror the copy into the replica (MPB) and into the vcas stack (MPC) |
| MSU | pfet_01v8 0.42/20 | start-up leak into vcas |
| MRP, MRN | nfet_g5v0d10v5 11.66/0.5, gates on INP and INN | replica of the Imod pair at 1:60 |
| MRS | nfet_01v8 1.6/0.15, gate on VDD | code switch of one unit |
| MRB | nfet_01v8 4/0.5 | one unit, gate nbloc |
| CNL | cap_mim_m3_1 2 x 30 x 30 um | nbloc decoupling |

MPB's current meets the replica stack at nbloc, which is MRB's gate, so nbloc settles where
MRB carries the copy of IREF at the drain voltage of a unit. The copy is exact only if MCP's
drain sits at the diode voltage, which is why MCC is there, with its gate one lvt Vgs above a
second diode (MCP2) fed from the same mirror. The mirror runs from VDD with lvt devices so that
at ss_cold and VDD 1.71 V it leaves 0.86 V for MCC and MCP. A VDDOD mirror was tried first:
its 5 V PMOS lose several percent to the Vsd difference and, at ss corners above about 1.5 V
of Vsd, to impact ionisation, both of which move with VF.

The replica pair runs at half the real pair's current density. At its low Vds (nbloc is only
0.9 V) this puts the replica tail within 15 mV of the real tail at ss_cold. At the fast
corners the replica pair is in triode, because nbloc lies below the real tail, so MRB's drain
is up to 70 mV under the units'. The mirror's own error adds to this where VDD is high: MPA
sits at its Vsg, about 0.7 V, and MPB at VDD less nbloc, about 1.0 V, which gives MRB 0.6 to
0.8% more than the copy at tt and the fast corners. Together they make Imod read up to 1.55%
high at ff_cold.

Without MSU the copy branch and the vcas stack have a second, zero-current state, each holding
the other off. MSU puts well under 1 uA into vcas. The reference draws three branches of 50 uA
from VDD, 0.15 mA in all, which adds about 0.27 mW. The three 300/6 PMOS put about 45 pF on
their gate node, so after EN rises the Imod current takes of the order of a microsecond to
reach its level.

## Result

| Run (driver_block, schematic, 2026-12-21) | Before | After |
|---|---|---|
| IMOD error at code 24, tt | -1.74% | +0.60 to +0.74% |
| IMOD error at code 24, ss_cold | -4.54% | -0.54 to -0.37% |
| IMOD error at code 24, slow_rclow | -3.49% | +0.17 to +0.36% |
| IMOD error at code 24, ff_cold | -0.21% | +1.42 to +1.56% |
| modulation at the junction, ss_cold (least over VF) | 5.76 mA | 5.85 mA |
| modulation at the junction, slow_rclow (least over VF) | 5.49 mA | 5.61 mA |

The error stays within -0.54 to +1.56% at all seven corners of the crossings configuration and
all three VF values. The "after" figures include the ITOT reference that the load step then
needed (ITOT Vds note), which leaves Imod as it was. Mismatch was not simulated. MRB, MCP and
MCP2 are single 4/0.5 devices, so their offset against the bias diode and against the units
adds directly to the error.
