# Load-step bench: a held bit does not pass the coupler

## Symptom

In the first load-step run at tt (schematic) V(OUT) rose by 160 mV at the step, although data
was held at zero, and VDDOD settled 160 mV above the mean before the step, so the recovery was
never within 2%.

## Cause

The deck held the zero at the LA's outputs, ahead of salto_coupler. A static level is blocked by
the coupling capacitors, and through the operating point they charged to it, so the pair saw no
differential at all. The pair split Imod, the VCSEL carried 2 mA before and 5 mA after the step,
and the target moved with it.

## Fix

The start-up and load-step decks drive the pair's gates as the architecture's benches do, without
the LA and coupler: a held level from the coupler's 60 kohm divider resistance, at its 0.55 VDDP
common mode and 0.72 V pp differential. The loop deck keeps the coupler, since its square wave
passes it.
