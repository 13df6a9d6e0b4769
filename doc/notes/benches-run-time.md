# Bench run time against the run table

A run costs its simulated time, because the pump's edges set the time steps and every device,
salto_ctrl's standard-cell transistors included, is evaluated at every step. The benches
therefore start settled (see the settled-start note) and open their windows as soon as the
window check allows, instead of spending 2 to 3 us on the release sequence from EN low. Only
the startup bench starts from rest. It stops at 4 us, more than twice the slowest settling
seen (1.82 us at ss_hot), so a run that had not settled would be refused by its end-window
check rather than measured.

Since the benches run at reltol 5e-4 (wander note), a run costs about 1.5 times as much per
simulated microsecond, and the windows were placed again:

| Bench | Simulated time | Runs in a sign-off run |
|---|---|---|
| channel, 1 and 1.25 Gb/s | 1.42 and 1.33 us (window at 1.11 us, two pattern periods) | 8 |
| loop | 1.32 us (window at 1.11 us, 0.2 us span) | 12 and 8 mismatch samples |
| loadstep | 3.3 us (step at 1.0 us) | 4, and 2 for the anode-level rows (tt and ss_cold) |
| startup | 4 us from rest | 4 |

The tables below were measured before that change, on the first settled benches.

## Minutes (schematic)

CPU minutes are the user time of `signoff sim ... -j 2` (its ngspice children), or for the loop
runs the CPU time of each ngspice process read from /proc, on the 8-core machine shared with
three other workers, on 2026-12-21. The same deck took between 0.84 and 2.1 CPU minutes a run
on that machine, so single figures carry about 30% of load noise. Where a figure covers other
corners than tt it says so.

| Bench | Budget | Measured | Runs that made it |
|---|---|---|---|
| channel | 25 for 8 runs | 5.0 for the 2 tt runs, 14.1 for the 6 others, 19.1 in all, with the window at 1.03 us; 7.1 for the 2 ff_cold runs with the window at 1.53 us | `channel --corner tt` and `--corner ss_cold,ss_hot,ff_cold`, then `--corner ff_cold` |
| loop | 30 for 20 runs | 14.5 for the 11 tt runs (3 VF values and 8 samples), 0.84 to 2.1 a run | `loop --corner tt` |
| loop, corners | | 9.6 for the 6 runs at ss_hot and ff_cold, 3.9 for 2 of the 3 at ss_cold | `loop --corner ss_hot,ff_cold --samples 0`, `loop --corner ss_cold --at vf=2.2,2.8 --samples 0` |
| loadstep | 12 for 4 runs | 4.9 for the 2 tt runs at 3.2 us (VF 2.8 and 2.98 V); 25.9 for 8 runs at 3.4 us over the four corners, so about 12 for 4 at 3.2 us | `loadstep --corner tt --at vf=2.8,2.98`, and the same over the four corners before the run was cut from 3.4 to 3.2 us |
| startup | 30 for 4 runs | 4.9 for the tt run | `startup --corner tt` |

A run at ss_cold or ff_cold takes up to 1.5 times a tt run of the same length. From these runs
the four benches come to about 19 CPU minutes for the channel, 30 for the loop (at its budget),
24 for the load step with the anode-level rows (12 without them) and 20 to 24 for the start-up,
about 95 in all against the 97 that the run table gives these four. The anode-level load-step
rows take 12 beyond the load step's own budget, and the margin of the channel and start-up
pays for them. The longest single run is a start-up run at about 6 to 7 CPU minutes, under the
15-minute limit.

## Whole sign-off

A whole `signoff run signoff/salto.toml` on the merged design (settled benches, the pump with its
VREF ceiling and lost-clock detector, the stability bench with tone injection) took 17.6 minutes
on the 8-core machine, with 100 CPU minutes of user time, on 2026-12-21. A whole
`signoff run signoff/core.toml` (DRC in both decks, LVS, extraction and the planted layout fault,
before its V-to-I row was added) took 14.8 minutes and 11 CPU minutes, most of it KLayout's DRC
of salto_pump on one thread. Together they come to about 111 CPU minutes, under the 150 that a
2-core machine allows, with the model, the logic bench, the flow and two planted faults still to
come.

`.ci/run` in a fresh clone with an empty HOME, on the same machine on 2026-12-21, took 23.6
minutes of wall time and 102 CPU minutes of user time in all: pytest (68 tests), the build,
`signoff run signoff/core.toml` (SIGNOFF PASS) and `signoff run signoff/salto.toml` (SIGNOFF
OPEN). That is under the 30-minute aim on 8 cores and under CI's 120 minutes on 2 cores.

Per bench, from the same clean-clone run. ngspice writes no CPU time to its log, so each run's
minutes are the time from its deck to its last output file; every run is one ngspice thread on
a core of its own, so these stand close to CPU minutes; the 95.8 minutes of the channel's
configuration agree with the run's user time. The core's checks are the times that signoff printed.

| Bench or check | Runs | Minutes in all | Longest run | Budget |
|---|---|---|---|---|
| channel | 8 | 24.3 | 3.3 | 25 |
| loop | 20 | 36.8 | 2.9 | 30 |
| startup | 4 | 13.5 | 3.7 | 30 |
| loadstep | 8 | 13.6 | 1.9 | 12 |
| stability | 4 | 7.6 | 2.1 | 20 |
| vtoi | 4 | under 0.1 | | |
| core: drc, lvs, pex, spec, faults | | 11.5 (338, 72, 65, 26 and 189 s) | 5.6 (drc) | 10 |

The loop runs over their budget by 7 minutes, the anode-level load-step rows double the load
step's, and the core's checks pass theirs by 1.5; the whole, about 107 minutes, stays under 150.


## At reltol 5e-4

`.ci/run` in a fresh clone with an empty HOME, on the 8-core machine on 2026-12-21, after the
benches moved to reltol 5e-4 and the windows above, took 27.7 minutes of wall time and 124 CPU
minutes of user time in all: pytest (76 tests), the build with the drawn core, `signoff run
signoff/core.toml` (SIGNOFF PASS) and `signoff run signoff/salto.toml` (SIGNOFF OPEN). Minutes
per bench are read as before, from each run's deck to its last output file.

| Bench or check | Runs | Minutes in all | Longest run |
|---|---|---|---|
| channel | 8 | 21.9 | 3.0 |
| loop | 20 | 22.0 | 1.3 |
| startup | 4 | 22.8 | 6.5 |
| loadstep | 6 | 30.7 | 6.0 |
| stability | 4 | 18.7 | 5.0 |
| vtoi | 4 | 0.1 | |
| core: drc, lvs, pex, spec, faults | | 11.5 (410, 46, 41, 14 and 177 s) | 6.8 (drc) |

That is about 128 minutes, under the 150 of the design review, with no run over 15 minutes, and
62 minutes of simulation on a 2-core machine, inside CI's 120. The wall time on 8 cores is
2.7 minutes over the 25-minute aim of the review of the first cut, because the two
configurations run one after the other and the core's KLayout DRC runs on one thread for 6.8
minutes. The anode-level load-step rows run at tt and ss_cold only, which saves two runs of
about 5 minutes.

## With the core extracted, and back

A clean-clone `.ci/run` of 2026-12-21 with salto_pump and salto_feedback extracted in every
bench of the channel's configuration, device bypass on and the driver references of that day
took 48.3 minutes of wall time and 313 CPU minutes of user time, and it failed (extracted-pump
note). Minutes from deck to last output file, 8 runs at a time on the 8-core machine, with
core.toml's checks beside them:

| Bench | Runs | Minutes in all | Longest run |
|---|---|---|---|
| channel | 8 | 88 | 12 |
| loop | 20 | 81 | 4 |
| startup | 4 | 36 | 10 |
| loadstep | 6 | 63 | 12 |
| stability | 4 | 42 | 11 |

The channel's configuration went back to the schematic core and the driver to its plain units.
The next clean-clone run, with device bypass and the two configurations side by side, took
19.4 minutes of wall time and 123 CPU minutes, and failed only on the start-up top plate,
which the supply-ramp start then mended (start-up top-plate note):

| Bench or check | Runs | Minutes in all | Longest run |
|---|---|---|---|
| channel | 8 | 39.9 | 5.5 |
| loop | 20 | 31.9 | 2.1 |
| startup | 4 | 13.7 | 3.5 |
| loadstep | 6 | 19.6 | 3.8 |
| stability | 4 | 16.3 | 4.7 |
| vtoi | 4 | under 0.1 | |
| core: drc, lvs, pex, spec, faults | | 12.9 (461, 87, 80, 22 and 125 s) | 7.7 (drc) |

These minutes are wall time per run with eight runs sharing the machine, so they stand above
CPU minutes. The whole run's 123 CPU minutes hold pytest, the build, both configurations and
the core's KLayout DRC, under the 150 of the design review, and the wall time is under the
25-minute aim because the two configurations now run side by side.

The run after the supply-ramp start (commit 8adcd59) passed: 20.9 minutes of wall time and
139 CPU minutes of user time for the whole `.ci/run`, with signoff/core.toml SIGNOFF PASS and
signoff/salto.toml SIGNOFF OPEN. Minutes from deck to last output file:

| Bench or check | Runs | Minutes in all | Longest run |
|---|---|---|---|
| channel | 8 | 39.0 | 5.5 |
| loop | 20 | 38.9 | 2.3 |
| startup | 4 | 23.1 | 6.1 |
| loadstep | 6 | 25.1 | 5.2 |
| stability | 4 | 13 | |
| core: drc, lvs, pex, spec, faults | | 13.0 (453, 77, 70, 25 and 156 s) | 7.6 (drc) |

The start-up runs grew from 3.5 to 6.1 minutes at the longest, because the deck now ramps the
supplies from zero, and the whole run stays under the 150 CPU minutes and the 25-minute aim.

## With the redrawn core

The clean-clone `.ci/run` of 2026-12-21 on commit 4023ba7 (compact pump and feedback,
salto_core drawn and extracted as one cell, the pump's rail resistance, the two-window stability
fit, corner levels with windows at 0.6 us) took 38.4 minutes of wall time and 230 CPU minutes of
user time on the 8-core machine. That is over the 150 CPU minutes and the 25-minute aim. The run
failed on two sampled loop runs only (README). Minutes from deck to last output file, eight runs
at a time:

| Bench or check | Runs | Minutes in all | Longest run |
|---|---|---|---|
| channel | 8 | 40.4 | 6.3 |
| loop | 20 | 51.7 | 3.2 |
| startup | 4 | 42.1 | 11.3 |
| loadstep | 6 | 46.1 | 9.5 |
| stability | 4 | 38.0 | 9.8 |
| core: drc, lvs, pex, spec, faults | | 32.7 (1410, 148, 136, 133 and 134 s) | 23.5 (drc) |
| build (`make all`, with the layout and its extractions) | | about 6 | |

The per-run minutes are wall time with eight runs and KLayout's DRC sharing the machine, so they
stand well above the earlier tables' even where a run's simulated time fell (the loop's by a
third). Three things grew. KLayout's DRC now checks salto_pump, salto_feedback and salto_core,
which holds both again, on one thread for 23.5 minutes, and the pump's GDS is 65 MB of via
cuts. The stability bench simulates 2.42 us a load for its two windows. The build draws the
core and extracts the pump's rails for about 5 CPU minutes, and each planted fault rebuilds
only what its check reads (`make draw`, `make feedback-extracted`). The budget row stays in the
pending list (ci_budget).

The next clean-clone `.ci/run`, on commit 5bdb71a with the sampled loop runs' windows 0.5 us
later, exited 0 (both configurations SIGNOFF OPEN, every open item listed) in 31.3 minutes of
wall time and 180 CPU minutes of user time, with the same figures. It still exceeds the 150 CPU
minutes and the 25-minute aim.

The clean-clone `.ci/run` of 2026-12-22 on commit d50ef01 (the mended clock level shifter,
the stability deck without device bypass) exited 0 in 20 minutes of wall time on the same
machine. Its CPU time was not read from the system. The table below sums each run's duration,
from its run folder's first to its last file; every ngspice run takes one thread, and the
stability runs' sum agrees with ngspice's own elapsed times within 0.1 minute (15.7 against
15.6). The core checks' times are the report's, with Magic's DRC (241 s) and KLayout's (576 s)
counted apart because they run side by side.

| Bench or check | Runs | Minutes in all |
|---|---|---|
| channel | 8 | 15.6 |
| loop | 20 | 19.2 |
| startup | 4 | 11.0 |
| loadstep | 6 | 12.7 |
| stability | 4 | 15.7 |
| core: drc, lvs, pex, spec, faults | | 19.9 |
| build (`make all`, timed in a working copy the same day) | | 3.3 |

About 98 minutes in all, under the 150. These are durations and not user time, so the budget
row stays in the pending list until a run reads the CPU time itself.

The clean-clone `.ci/run` of 2026-12-22 on commit 93d4667 (the VC floor without its gate, and
the two load-step reviews at ff_cold run to 5.5 us) was run under `/usr/bin/time -v` on the
same machine: 18.4 minutes of wall time, 105.0 minutes of user time and 1.5 of system time, so
106.5 CPU minutes for the whole of CI, the build and both configurations included, within the
150. The runs' durations, taken as above from their run folders (one ngspice thread each, so a
duration is about that run's CPU time; the machine ran both configurations side by side):

| Bench or check | Runs | Minutes in all |
|---|---|---|
| channel | 8 | 16.1 |
| loop | 20 | 21.2 |
| startup | 4 | 14.4 |
| loadstep | 8 | 25.2 |
| stability and vtoi | 8 | 20.4 |
| core: drc (Magic and KLayout side by side), lvs, pex, spec, faults | | 17.5 |

An earlier run of commit 2f9dcc9 under the same timer took 15.2 minutes of wall time and 88 CPU
minutes. No run on a 2-core machine has been made, so the budget row stays listed for the
per-run limit.
