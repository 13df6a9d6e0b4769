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

## Status

Not mended. Raising the transfer wells to VDDP through the hold gate was tried and dropped
(see the VDD-absent note: it forward-biased the high top plate at the stop). Lines to try are a
slower fall of the hold gate, which would take the coupling off the hold well, and a transfer
well that waits at the higher of VDDOD and VDDP during the stop and the first edges. The rows
stay missed and listed.
