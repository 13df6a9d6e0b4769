# Benches: the start-up bench judges the rail against its target

The start-up bench enables the channel from rest with the 8 mA codes and the data idle, and
reads how long the clock-averaged VDDOD takes to stay within 2% of its final level, the peak
rail and the least top plate. The final level is the mean of the clock average over the last
0.5 µs of the 4 µs run.

## Symptom

The design review of the drawn core (finding U2) showed that the post script compared the rail
only with its own last 0.5 µs. A rail that never leaves the VDDP floor, with LOOP_ON low for the
whole run, is still at the end, so it read 0.12 µs and 3.38 V and both rows were met, against a
target of about 3.78 V at tt.

## Cause

Settling was defined as "stops moving", and nothing tied the final level to the regulation
target or showed that salto_ctrl had released the loop. The other decks set LOOP_ON by `.ic`, so
the startup bench is the only one that covers the release.

## Fix

The deck now saves the anode OUT and LOOP_ON, and writes VDD into its timing file. The post
script fails the run unless

- LOOP_ON is above VDD/2 at the end of the run, and
- the final level lies within 2% of the mean anode over the same 0.5 µs plus VREF·R2/R1, which
  is 1.0 V with R1 and R2 two res_high_po units each in salto_feedback.

The figures keep their names (settle_us, peak_v, final_v, top_min_v), and the settling time is
still measured against the final level, which the check has tied to the target. The tests build
a rail that leaves the floor at a known release and settles with a known time constant, and
check the settling time to 10 ns; a rail left on the floor, a rail 90 mV off its target either
way, LOOP_ON low at the end, a missing anode column, a timing file without VDD and a garbled or
missing waveform all fail.

## Result

| Run (startup bench, VF 2.8 V, schematic, 2026-12-21) | LOOP_ON rises | mean anode | final VDDOD | target | settle_us | peak_v |
|---|---|---|---|---|---|---|
| tt, before the compensation change | 0.38 µs | 2.762 V | 3.7625 V | 3.762 V | 1.43 | 3.776 |
| tt | not read | not read | 3.7612 V | not read | 1.60 | 3.774 |
| ss_hot | not read | not read | 3.7563 V | not read | 2.04 | 3.765 |
| ff_cold | not read | not read | 3.7580 V | not read | 1.52 | 3.782 |
| ss_cold | 0.46 µs | 2.756 V | 3.7518 V | 3.756 V | 1.96 | 3.763 |

The last four rows are from the circuit with the regulation loop's lower nulling zero
(regulation-margin note), after which the settling is 0.1 to 0.2 µs longer; every run passed the
target and LOOP_ON checks and review_startup_top_plate (least top plate 0 V).
