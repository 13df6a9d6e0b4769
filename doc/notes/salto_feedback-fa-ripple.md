# salto_feedback: pump ripple at the OTA input and the wander at ff_cold

## Symptom

At ff_cold the loop bench refused its window at VF 2.2 and 2.8 V, because the 10 ns average of
VDDOD still moved 5 to 14 mV in the 0.2 us before it, although the loop had settled. The OTA's
fa input carried the VDDOD divider's copy of the pump's 200 MHz ripple.

## Cause of the ripple at fa

fa is the tap of the VDDOD divider, 40 kohm above and 220 kohm below, and nothing but the gate of
MINF, the drain of MI1 and the resistors' own capacitance loaded it. In the stability runs of the
first cut the ripple at fa (the waveform less its 10 ns average) was 8.2 mV pp at tt and 8.5 mA,
a quarter of VDDOD's 31.4 mV pp, and 7.2 mV pp at ff_cold and 2.5 mA.

## Fix

CFA, an 80 fF MIM capacitor from fa to VSS, puts the tap's pole near 58 MHz, well above the
regulation loop's crossover of 2 to 3 MHz, where it costs about 2.5° of margin.

## Result

The ripple at fa halved. The wander did not, and the loop windows at ff_cold are still refused.
Figures from the schematic, stability and loop runs of 2026-12-20 (first cut against CC 2.57 pF,
RDEG 43 kohm and CFA 80 fF):

| Figure | First cut | With CFA |
|---|---|---|
| ripple at fa, tt, 8.5 mA (pp, rms) | 8.2 mV, 2.46 mV | 3.8 mV, 1.13 mV |
| ripple at fa, ff_cold, 2.5 mA | 7.2 mV, 1.62 mV | 4.1 mV, 0.85 mV |
| ripple at fa, ff_cold, 8.5 mA | not run | 8.0 mV, 2.24 mV (VDDOD 47.5 mV pp) |
| loop window at ff_cold, VF 1.6 V | accepted | accepted |
| loop window at ff_cold, VF 2.2 V | refused (5.3 to 14.1 mV, from the pending list) | refused, 5.2 mV |
| loop window at ff_cold, VF 2.8 V | refused, 6.1 mV | refused, 5.8 mV |

An intermediate run with RDEG at 40 kohm accepted the VF 2.2 V window and refused VF 2.8 V at
5.1 mV, so the figure sits on the 5 mV limit and moves with small changes of the loop. In the
saved 0.6 us of that run the 10 ns average still moved 5 to 8 mV pp in every 0.2 us span.

## What the ripple does not explain

The stability runs at ff_cold show where the wander comes from. With VDDP at 3.6 V and VF 2.8 V
the pump needs little boost, and VC sits at the floor follower's level at both loads (0.30 V at
2.5 mA, 0.61 V at 8.5 mA). VG stands at 2.3 to 2.6 V and climbs slowly through the whole 1.8 us
run while VDDOD drifts down by 10 mV, so the OTA is still integrating a small error while the
follower carries part of VC's current. The tones then give no loop response that a settled loop
could give. The cause lies in the pump's floor, which sits at or above the VC that regulation
needs at VDDP 3.6 V, and not in salto_feedback. No check was loosened, and the loop windows at
ff_cold VF 2.2 and 2.8 V remain pending.


## Later change

CFA is no longer drawn. In the extracted salto_feedback the fa wiring carries 115 fF to quiet
nets, more than CFA's 80 fF, and the capacitor's place at the end of the row had stretched fa's
track across the cell (feedback input-coupling note).
