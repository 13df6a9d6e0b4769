# salto_pump: transfer PMOS well forward-biased at each transfer

## Symptom

At 8.6 mA the top plate rose 0.33 V above VDDOD at the start of each transfer (schematic, tt). The transfer PMOS had its n-well on VDDOD, so its source junction was forward-biased by that much for a fraction of a nanosecond every 5 ns, against the 0.3 V of the architecture's device budget.

## Cause

The top plate starts each transfer at VC + VDDP and VDDOD sits Iload·Rout below it. The step is shared between the switch channel and the driver, and the junction sees the part across the channel. A wider transfer PMOS lowers the step but raises the reverse flow at the clock edges, which costs more output resistance than it saves.

## Fix

Each transfer well (w1, w2) now has its own selector of two PMOS. Each well also carries a 0.7 pF estimate of its n-well capacitance (see the well-wander note). MWA ties the well to its top plate while the other top plate is low, which is the whole transfer phase, and MWB ties it to VDDOD while its own top plate is low. The usual selector gated by VDDOD would not work here, because a 0.33 V step never turns a PMOS on.

The first sizing (both selector devices 2 µm) kept the top plate below its well but let the well follow the falling top plate at each edge for a moment, so VDDOD's p+ drain was forward-biased by 0.44 V into the well (core block bench, tt). Both devices conduct while the top plates cross. MWA is now weak (0.5/1 µm) and MWB strong (20/0.5 µm), so MWB wins the crossing and the well never falls far below VDDOD.

## Result

Core block bench, tt, 8.6 mA, schematic, 2026-12-21: the top plate stays at least 0.19 V below its well through the transfer (it had been 0.33 V above VDDOD), and VDDOD lies at most 0.06 V above a well at an edge. With the clock lost for 1 µs and restarted, the largest forward bias of any pump junction was 0.19 V in the same bench and 0.21 to 0.25 V in the loop deck (lost-clock note).

The charge NMOS keeps its body on VSS: with the body on VC its drain would be forward-biased by about 0.45 V each time the bottom plate falls.
