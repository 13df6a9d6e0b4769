# Benches: the rail's wander was the simulator's

## Symptom

The settled channel, loop and load-step runs refused many windows because the 10 ns average of
VDDOD moved 5 to 8 mV in the 0.2 us before them (sign-off run, schematic, 2026-12-21). A loop
run at tt and VF 1.6 V, extended to 6.3 us, showed the average jumping by 3.6 to 10.5 mV in every
0.2 us span to the end, and the pump's cycles never repeated: the least VC of a cycle took
values between 0.468 and 0.489 V in no fixed order. At ss_hot (VF 2.2 V) and ff_cold (VF 2.8 V)
the same wander lasted 2.6 us and then stopped at once, after which the average moved less than
0.1 mV.

## Cause

ngspice's default tolerance (reltol 1e-3) leaves an error in the charge that each transfer moves
through the flying capacitors, and the error differs from cycle to cycle with the time steps
that the simulator picks. The pump integrates it, so the rail takes a random walk that the loop
pulls back only slowly. Scratch copies of the same loop deck, tt, VF 1.6 V, schematic, where the
loop rests on the VC floor and VG is railed:

| Setting | Clock-averaged VDDOD moved in 0.2 us, from 0.4 us | CPU, 1.81 us run |
|---|---|---|
| reltol 1e-3, steps up to 1 ns (as run) | 3.6 to 10.5 mV, to 6.3 us | 2.3 min |
| reltol 1e-3, steps up to 0.2 ns | 3.8 to 9.3 mV | |
| reltol 1e-3, VC capacitor tripled | 4.3 to 10.6 mV | |
| reltol 1e-3, Gear integration | 0.8 mV at 0.4 us, then none | |
| reltol 5e-4 | 1.1 mV at 0.4 us, then none | 3.5 min |
| reltol 3e-4 | 0.2 mV at most | 3.9 min |
| reltol 1e-4, steps up to 0.2 ns | 0.1 mV at most | |

Shorter steps and a larger VC capacitor leave the wander as it was, while every tighter
tolerance gives the same periodic state, with the clock-averaged VDDOD within 0.3 mV of the
reltol 1e-4 run. Gear integration also ends the walk, but settles 2.6 mV higher than the tight
trapezoidal runs, so it was not taken.

## Fix

Every run of the channel's configuration uses reltol 5e-4 (`[spice] options` in
signoff/salto.toml). The loop window, which waited 1.5 us for the wander, opens 1.0 us after
the data starts, as the channel's does.

## Result

Loop deck, reltol 5e-4, schematic, 2026-12-21: at ss_hot, VF 2.2 V, the clock average settles
from the forced start to within 0.7 mV by 0.9 us, and at ff_cold, VF 2.8 V, it moves 1.1 to
1.5 mV in each 0.2 us from 0.6 us. The ff_cold channel run at 1 Gb/s, refused before at 7.9 mV,
is accepted and gives 5.81 mA of modulation, 12.6 ps of deterministic jitter and 98.2% eye
height. The load step at ss_cold, VF 2.8 V, refused before, recovers in 1.13 us with a ringing
ratio of 0.0008. A run costs about 1.5 times as much CPU per simulated microsecond.
