# salto_driver: IMOD DAC low at ss_cold

## Symptom

At code 24 the IMOD DAC gives 5.73 to 5.74 mA at ss_cold against 6 mA, an error of -4.4 to
-4.5% over VF 1.6 to 2.8 V, where the SALTO architecture's driver budget allows 4%
(driver_block bench, operating point with the data at its mean level, rail 0.85 V above VF,
schematic, 2026-12-21). It is -1.6 to -1.7% at tt and -3.3 to -3.5% at slow_rclow. The
modulation at the VCSEL junction with data, in the same runs, still meets its row at ss_cold
(5.77 mA least).

## Cause

The IMOD units are the bias diode's own device (W = 4 um, L = 0.5 um), so they track it in
threshold, but not in drain voltage. At ss_cold the diode in salto_bias sits at its gate
voltage, 0.88 V, while the units see only 0.46 V: the pair's tail rests at 0.51 V (the gate
common mode is 0.55·VDDP = 1.65 V and the 5 V pair needs 1.14 V of Vgs cold), and the code
switches take another 47 mV. The 0.42 V of Vds difference through the units' output
conductance costs the 4.5%. At tt the tail is 0.72 V and the diode 0.75 V, so the error is
small.

## Options, not applied

- Hold the units at the diode's Vds with a cascode. This needs the tail near 1.0 V at ss_cold,
  which the 5 V pair's Vgs and the 1.65 V gate common mode do not leave.
- Give NBDRV its own reference diode in salto_bias whose drain is held at the units' Vds
  (for example by a replica of the switch and the tail level). This changes salto_bias and is
  not a small change.
- Lengthen the diode and the units together. Every mirror on NBIAS (the LA tails, the OTA
  bias, the ITOT and IFLR units) would move with it, so every bench would need rerunning at
  the four corners.

None of them was made. The row crossing_driver_imod stays in benches/crossings/crossings.toml
and is listed as missed at ss_cold in the crossings note.
