# Benches: device bypass to pay for the extracted core

## Symptom

With salto_pump and salto_feedback taken from their extracted netlists, a loop run costs about
1.2 times the schematic's (tt and ff_cold, VF 2.8 V, 2026-12-21), and the channel's signoff
also runs DRC, LVS and extraction on the two drawn cells. At the run table's 128 CPU minutes
that would have taken the sign-off past the 150 of the design review, before the model, the
logic bench and the flow are added.

## Cause

Three quarters of a run's time is the evaluation of the BSIM4 devices at each time point
(matrix load time in ngspice's `rusage`). Between the pump's edges most devices in the channel,
salto_ctrl's standard cells among them, hardly move, yet ngspice evaluates every one at every
Newton iteration, because its `bypass` option is off by default.

| Loop run, tt, VF 2.8 V, schematic core | Time points | Analysis time (s) | Matrix load (s) |
|---|---|---|---|
| reltol 5e-4 | 20,242 | 135 | 101 |
| reltol 5e-4, extracted core | 22,415 | 165 | 121 |

## Fix

The channel's configuration adds `bypass=1` to its `[spice]` options. ngspice then keeps a
device's last evaluation while its terminal voltages stay within the tolerances. The runs below
compare the two settings on the same decks (scratch copies of the sign-off's run folders,
2026-12-21). The runs without bypass end at 1.32 us, as the sign-off's do. The loop runs with
bypass were carried on to 4.5 us to look for the wander.

| Run | Figure | Without bypass | With bypass |
|---|---|---|---|
| loop, tt, VF 2.8 V, schematic core | mean VDDOD over the window | 3.77601 V | 3.77573 V |
| | mean junction current | 4.828 mA | 4.818 mA |
| | VDDOD ripple | 43.4 mV pp | 42.2 mV pp |
| loop, tt, VF 1.6 V, extracted core | 10 ns average of VDDOD | 3.2664 V | 3.2660 to 3.2662 V |
| | its move in each 0.2 us, from 0.7 us | under 0.1 mV | 0.2 mV at most |
| loop, ff_cold, VF 2.8 V, extracted core | 10 ns average of VDDOD | 3.7847 to 3.7850 V | 3.7844 to 3.7850 V |
| | its move in each 0.2 us, from 0.7 us | 0.5 mV at most | 0.9 mV at most |
| channel, tt, 1 Gb/s, extracted core | modulation | 5.795 mA | 5.801 mA |
| | deterministic jitter | 11.9 ps | 13.6 ps |
| | eye height | 98.64% | 98.62% |
| | power | 125.4 mW | 125.6 mW |
| channel, tt, 1.25 Gb/s, extracted core | deterministic jitter | 12.0 ps | 13.8 ps |
| | eye height | 96.88% | 96.91% |

Every figure stays within what the later-window repeat allows (5 mV, 5 ps, 1%), and the long
runs show no return of the wander of the wander note: the clock-averaged rail holds its level
to 0.9 mV over 4 us at ff_cold. The jitter moves most, by 1.7 to 1.8 ps, because the eye's
crossings sit on the driver's fastest edges, where a bypassed evaluation shifts a crossing by
a fraction of a time step.

A run now costs about two thirds of what it did. The two channel runs at tt took 182 and 194 s
with bypass against 264 and 270 s without, run side by side on the shared machine, and the loop
run at tt, VF 2.8 V took 80 s against 135 s.

The clean-clone run that first took the core extracted in every bench failed for other reasons
(extracted-pump note), and the channel's configuration went back to the schematic core. It
keeps device bypass. Of the comparisons above, the first loop run used the schematic core and
the others the extracted one.

## Stability deck

Bypass is off again in the stability deck. There it let VG wander: at ss_cold and 8.5 mA the
clock-averaged VG went 0.4435, 0.4446 V in consecutive 0.6 us windows of one run and 0.4439,
0.4431 V in another, against the windows' limit of 0.5 mV/us, and the tt and ss_hot runs were
refused at +0.63 and +0.61 mV/us. The same deck without bypass held VG at 0.44666 V in both
windows, and VDDOD within 0.01 mV (scratch copies of the sign-off's run folder, schematic,
2026-12-22). A tighter reltol of 2e-4 with bypass kept the wander (0.4422, 0.4413 V). The
run takes about 1.3 times as long (119 s against 90 s at 8.5 mA).
