# salto_la: small-signal bandwidth below the ss_hot target

## Symptom

Loaded by salto_coupler and the driver pair, the first cut of the LA gave 26.9 dB and 1.05 GHz at tt, 27 C (schematic). At ss, 85 C and VDD 1.71 V with nominal resistors it gave 27.1 dB and 0.96 GHz (schematic). The SALTO architecture (Blocks) asks for at least 26 dB and 1.2 GHz at ss_hot from at most 12 mA. The 1 Gb/s pattern itself passed at both corners with about 2 ps of deterministic jitter and 0.95 V pp at the pair's gates. The la_block bench of the crossings gave 1.06 GHz at tt and 0.91 GHz at ss_hot, with its high resistors (schematic, 2026-12-21).

## Cause

The last stage drives about 1.7 pF a side. Most of it is the driver gate seen through the coupling capacitor (1.3 pF, because the pair presents 1.39 pF with its Miller part). The rest is the 2% bottom-plate estimate of the coupling capacitor (0.33 pF) and the stage's own drains. The gates must keep 0.72 V pp at the low resistor corner when cold, so the last stage needs an I·R of about 0.5 V. Its pole is then I / (2π · 0.5 V · 1.7 pF), which is 1.3 GHz at 7 mA. That leaves 4.5 mA for the 20 dB of the first two stages.

The slowest stage was not the last one, though. Split at its nodes, the first cut's response at tt fell by 3 dB at 1.58 GHz across stage 1, 2.08 GHz across stage 2 and 2.66 GHz across the degenerated last stage (la_block deck, scratch copy, schematic). Node a1 carried the drains of the 480 um stage-1 pair and the Miller capacitance of stage 2, while the pair's own output resistance took gain away, so each dB of gain at the first two stages cost bandwidth.

## What was tried

A sizing search over widths, loads and the split of the 12 mA was run with the first two stages' drops held at or below 0.75 V, so that the following tails keep headroom while limiting. No flat response was better than about 27.5 dB at 1.0 GHz at tt. Capacitive degeneration of the last stage (38 ohm with 4.3 pF) gave about 10% more bandwidth for 2 dB of gain and was kept. Beyond that, gain traded against bandwidth at roughly 1 dB for 8%. Scaling every stage to 16 mA gave 27.2 dB and 1.33 GHz at tt, and 27.3 dB and 1.20 GHz at ss, 85 C, 1.71 V with nominal resistors (schematic), beyond the current budget.

## Fix

Cascodes on the first two stages (lvt, gate on VDD) take the stage-1 pair's drain capacitance and stage 2's Miller capacitance off node a1 and remove the pair's output conductance from the gain, so the same current buys more gain and bandwidth together. The surplus gain goes back into bandwidth through a stronger degeneration of the last stage (49 ohm, zero near 0.75 GHz). The LA crossing-gain note lists the sizes. At tt the three stages now fall by 3 dB at 2.07, 1.89 and 3.17 GHz.

| Corner | Gain (dB) | Bandwidth (GHz) | Peaking over 10 MHz (dB) | Supply with data (mA) |
|---|---|---|---|---|
| tt | 32.07 | 1.36 | 0.08 | 11.71 |
| ss_hot | 33.06 | 1.24 | 0.34 | 11.54 |
| ss_cold | 36.88 | 1.29 | 0.31 | 11.60 |
| ff_cold | 31.55 | 1.51 | 0 | 11.84 |

All figures are from the la_block bench of the crossings, schematic, 2026-12-21. The seven crossing corners are in the crossing-gain note; the least bandwidth is 1.24 GHz, at ss_hot.

## Status

The 1.2 GHz at ss_hot is met on the schematic, with 3% to spare, from at most 11.84 mA. The bottom-plate estimate of the coupling capacitor is 2%, about twice what the kit's extraction rules give for a 30 µm plate (0.9%), so an extracted coupler should give a little more. No mismatch samples were run.
