# Bench run time against the run table

The architecture's run table estimated 2 CPU minutes for a loop run and 4 for a channel run,
from a 42-transistor probe. The first typical runs were far longer, and the loop-level runs first
timed out at 15 minutes.

## Cause

salto_ctrl is twelve of the kit's standard cells, about 240 transistors, against about 150
devices in the analog blocks (most of them wide multi-finger devices that cost one evaluation
each). ngspice evaluates every device at every iteration, so the logic took two thirds of the
device-load time even while it only passes the clock. A 0.2 us loop segment at tt (schematic)
took 14.0 s of device-load time with salto_ctrl and 4.1 s with the clock wired straight through
(a scratch comparison, not a bench). The number of time points hardly changed (1485 against
1549): they are set by the pump's edges. The default 0.1 ns maximum step and the sparse solver
added the rest.

## Fix

The decks set a 1 ns maximum step, which the pump's edges never allow anyway. KLU cut the
device-plus-solve time by about a fifth, but with it the channel runs at ss_cold, ss_hot and
ff_cold stopped with "timestep too small" at the 100 nF board capacitor (1.5 to 2.0 us into the
run), and the same ff_cold run passed that point with the default solver. The loop, start-up and
load-step decks therefore select KLU themselves and the channel deck keeps the default solver.
The logic stays on transistors in every bench, because it gates the pump clock throughout each
run.

## Minutes (schematic)

Wall minutes of single runs from `signoff sim` at tt, on the 8-core machine while about twice as
many runs as cores shared it, so one run alone is roughly half as long. They are against the
architecture's CPU minutes per run.

| Bench | Runs in a sign-off run | Estimate | Measured |
|---|---|---|---|
| channel, 1 and 1.25 Gb/s | 8 | 4 | 14 at tt, 20 at ff_cold (all eight at once) |
| loop | 12 and 8 mismatch samples | 2 | 7.4 |
| startup (8 us) | 4 | 4 | over 20 without KLU; completed under 30 with it |
| loadstep | 4 | 3 | 11.5 |
| stability | 4 | 0.5 | 0.05 |

A whole `signoff run signoff/salto.toml` in a fresh clone on the 8-core machine took 44 minutes,
43.5 of them in the spec check, against the 30-minute aim. The benches run one after another and
each fills the cores only while it has eight runs left, so the start-up and load-step runs at the
end share the machine four and four.
