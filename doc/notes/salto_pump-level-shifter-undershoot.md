# salto_pump: clock level shifter driven below VSS at its edges

## Symptom

With every pump junction measured against its own well or the substrate (review decks,
schematic, 2026-12-21), the level shifter's outputs lsa and lsb fell 0.44 to 0.55 V below VSS
at the first CLKP edge after any stop, at ff_cold and ss_cold, and 0.25 to 0.34 V in steady
running. Through the pass devices MSAN and MSBN the driver inputs ina and inb followed to
-0.24 to -0.33 V. The n+ drains on these nodes were forward-biased into the substrate past the
0.3 V budget, at every clock cycle at the cold corners.

## Cause

ck is made from ckb, so at each CLKP edge one pull-down (MLSAN or MLSBN, 8 µm each) turns off
one inverter delay before the other turns on. In that gap the low output is held by nothing, and
the gate charge of the turning-off device pushes it below VSS until the other side has pulled its
node down far enough to turn the latch PMOS on. The first edge after a stop is the worst, since
the hold has disconnected lsa and lsb from the driver inputs and left them with little
capacitance.

## Fix

Two cross-coupled NMOS keepers make the shifter a full latch, so the low output stays held
through the gap:

| Device | Type | W/L (µm) | nf, m | Nets (d g s b) |
|---|---|---|---|---|
| MLKA | nfet_g5v0d10v5 | 2/0.5 | 1, 1 | lsa lsb VSS VSS |
| MLKB | nfet_g5v0d10v5 | 2/0.5 | 1, 1 | lsb lsa VSS VSS |

Each keeper is off while its own clock pull-down has to pull its node down, and fights only the
2 µm latch PMOS of the rising side until the falling side crosses its threshold.

## Result

Review clock-stop deck, schematic, 2026-12-21: at ss_cold and VF 1.6 V lsb reached -0.443 V
and lsa -0.343 V before, and neither falls below -0.19 V with the keepers at any of the four
runs. The driver group's figure fell from 0.486 to 0.275 V at ff_cold and VF 1.6 V, and from
0.483 to 0.367 V at ss_cold, where it is now set by the driver inputs' p+ against a transfer
well at the restart (restart note). In the open-VCSEL deck at ff_cold it fell from 0.486 to
0.172 V. The loop deck at tt and VF 2.8 V still regulates from its settled start with the keepers
(headroom 0.946 to 0.995 V, ripple 49 mV, one nominal run). The final figures of all decks are in
`doc/notes/benches-review-runs.md`.
