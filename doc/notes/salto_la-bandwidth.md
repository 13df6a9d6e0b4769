# salto_la: small-signal bandwidth below the ss_hot target

## Symptom

Loaded by salto_coupler and the driver pair, the LA gives 26.9 dB and 1.05 GHz at tt, 27 C (schematic). At ss, 85 C and VDD 1.71 V with nominal resistors it gives 27.1 dB and 0.96 GHz (schematic). The SALTO architecture (Blocks) asks for at least 26 dB and 1.2 GHz at ss_hot from at most 12 mA. The 1 Gb/s pattern itself passes at both corners with about 2 ps of deterministic jitter and 0.95 V pp at the pair's gates.

## Cause

The last stage drives about 1.7 pF a side. Most of it is the driver gate seen through the coupling capacitor (1.3 pF, because the pair presents 1.39 pF with its Miller part). The rest is the 2% bottom-plate estimate of the coupling capacitor (0.33 pF) and the stage's own drains. The gates must keep 0.72 V pp at the low resistor corner when cold, so the last stage needs an I·R of about 0.5 V. Its pole is then I / (2π · 0.5 V · 1.7 pF), which is 1.3 GHz at 7 mA. That leaves 4.5 mA for the 20 dB of the first two stages.

## What was tried

A sizing search over widths, loads and the split of the 12 mA was run with the first two stages' drops held at or below 0.75 V, so that the following tails keep headroom while limiting. No flat response was better than about 27.5 dB at 1.0 GHz at tt. Capacitive degeneration of the last stage (38 ohm with 4.3 pF) gives about 10% more bandwidth for 2 dB of gain and is kept. Beyond that, gain trades against bandwidth at roughly 1 dB for 8%.

## Options

- Scaling every stage to 16 mA gives 27.2 dB and 1.33 GHz at tt, and 27.3 dB and 1.20 GHz at ss, 85 C, 1.71 V with nominal resistors (schematic). The high resistor corner of ss_hot needs more than that.
- A lower gate load at the driver pair shortens the last stage's time constant in proportion.
- The bottom-plate estimate is 2%, about twice what the kit's extraction rules give for a 30 µm plate (0.9%). An extracted value near 1% gives 1.10 GHz at tt instead of 1.05 GHz (schematic).

## Status

Open. The first cut stays within 12 mA and meets the gain. The bandwidth row is not met.
