# Benches: settled start

Every bench except startup starts regulating. EN is high from the start, and the operating point
is taken with the data at its mean level (no differential at the driver's gates) and with these
nodes forced by `.ic`, which holds them only during the operating point:

| Node | Level | Reason |
|---|---|---|
| VDDOD | VDDP + VC - 63 ohm x load | the pump's output resistance at 8.5 mA |
| xcore.vc | VF + 1.0 V - VDDP + 63 ohm x load, kept between the VC floor and 2.474 VDD - VDDP | the floor and the present ceiling clamp VC |
| xcore.vg | VDDP - 2.356 V at 8.5 mA and 1.9 V at 2.5 mA while regulating, VDDP - 0.085 V on the floor, 0 at the ceiling | the OTA rails VG where a clamp holds VC |
| xcore.xpump.t1, t2 | VDDOD and VC | the clock is low at the start, so the first flying capacitor transfers and the second charges |
| xcore.xfeedback.fb | ksense x mean anode voltage with data | so the sense filter does not have to follow the data's start |
| salto_ctrl slave latches | en_meta, en_sync and loop_on set, counter at 15 | every flop holds with its clock low, and the counter's clock is gated off |

The levels are written in `benches/levels.inc` and `benches/settled.inc` as expressions of
{vf}, {vdd} and {vddp}, with the load, the VC floor and the regulating VG drop given by each deck.
The kit's standard cells are simulated on transistors throughout, and their storage nodes are
reached by name because `flow/ctrl_spice.py` names each cell after the net it drives
(xctrl.xloop_on, for example).

## Failures met on the way

With VG left free, the operating point rails the OTA, because fa and fb differ by a millivolt
with VDDOD forced, and the first loop run at tt (VF 2.8 V, schematic) dipped 0.3 V and took
0.9 us to settle. VG is therefore forced too.

With VC forced to the regulation need at ss (1.32 V at VF 2.8 V), the VDD-based ceiling clamp
(threshold 4.23 V at VDD 1.71 V) found VC above its threshold in the operating point and
discharged VC to 0.24 V within 5 ns, which pulled VDDOD down 0.64 V. VC is now limited to the
ceiling in the level expressions. When the ceiling is moved to a VREF reference, the 2.474 VDD
term in `benches/levels.inc` must follow it.

The load-step bench at tt first forced VC to the 0.6 V floor of the 8.5 mA benches. The floor
follows the ITOT code through IFLR and sits near 0.25 V at code 5, so the loop was regulating
below it, and the forced start fell 0.43 V and was refused at the step. The deck now gives its
own floor.

The settled level of VG and of the mean anode voltage depend on the corner (VG 0.94 V at tt,
about 1.47 V at ff_cold and 0 to 1.45 V at ss for VF 2.2 and 2.8 V). A deck parameter cannot see
the temperature, so the mean anode offset is keyed on VDDP, and VG takes the tt drop. At ss_cold
the loop then settles slowly: the ITOT mirror loses current as VDDOD falls, the anode and the
sense follow, and the window check refused the loop windows at VF 2.2 and 2.8 V 1.2 us after the
start (6.6 and 7.3 mV), and the loop window was moved to 1.5 us after the start. The channel window
first opened at 1.03 us and was refused at ff_cold (6.0 and 5.4 mV at 1 and 1.25 Gb/s, the
wander of VDDOD there), and it was tried at 1.53 us. There the ff_cold windows were still refused (7.0 and 5.0 mV), and
the tt window at 1 Gb/s was refused too (5.5 mV, while 1.25 Gb/s gave 5.80 mA, 11.6 ps and
97.5%). The channel window therefore stays at 1.03 us, and the channel rows at ff_cold, met
before with the window at 3.5 us, are not measured until the wander is removed.

Most of these refusals were the simulator's own wander of the clock-averaged rail, which
reltol 5e-4 removes (wander note). With it the forced start settles to within a millivolt in
0.6 to 0.9 us at tt, ss_hot and ff_cold, and the loop window opens 1.0 us after the data starts,
as the channel's does.

At reltol 5e-4 two forced starts were still too far off. At ss_hot and VF 2.8 V the loop and
channel windows at 1.01 us were refused (7.9 and 8.8 mV), because the forced VC and VG take the
typical corner's levels and the loop was still closing the last 20 mV; by 1.1 us it moved
2.1 mV, so both windows open 1.1 us after the data starts. At ff_cold the load-step deck forced
the light-load start onto the VC floor with VG railed high, but at VDDP 3.6 V the pump drops
0.36 V at 2.5 mA and the loop regulates with VC near 0.37 V and VG near 2.18 V; the rail fell
0.25 V and came back over 0.9 us (38 mV in the 0.2 us before the step). The deck now takes that
drop and VG level where VDDP is above 3.45 V, and the step moved from 0.9 to 1.0 us, after which
the window before the step is accepted at every corner (loadstep bench, schematic,
2026-12-21). The ff_cold run was then still refused at its end, because the OTA wound up after
the step. The anti-windup clamp of the ff_cold load-step note mended that in the circuit.

## The lost-clock detector at the operating point

With the core extracted, the stability bench at ss_hot refused its 8.5 mA tones (|L| rose from
1.08 at 1 MHz to 1.18 at 2 MHz) and gave a 2.5 mA phase of +150 degrees at 1 MHz. The waveform
showed VG pulled to VDDP within 5 ns of the start and the pump standing still until 170 ns, so
VDDOD fell to 2.93 V and was still settling from a 3.80 V overshoot when the fit window opened
at 0.8 us. The operating point is solved with the clock standing still, so one of the
detector's nodes dta and dtb charges to VDD, run falls and the hold latch stops the pump. Every
settled deck (settled.inc, the channel deck and the stability deck) now also sets the detector
as it runs: dta and dtb low, run high, runb and hla low, hold at the rail. The same ss_hot runs
then gave 48.8 degrees at 2.5 mA and 49.4 at 8.5 mA (scratch copies of the stability folder,
both cells extracted, 2026-12-21), and the loop bench at tt, VF 2.8 V was unchanged within
1 mV (0.945 to 0.994 V, 5.80 mA).

## Levels per corner

Each corner now starts from its own levels, measured in a 2.2 us loop run at VF 2.8 V with the
present compensation (schematic, 2026-12-21) and written with `by_corner` in the decks.

| Corner | VC (V) | VG (V) | OTA first stage o1 (V) | rout (ohm) | delta_v (V) | mean anode below VF, loop / channel (mV) |
|---|---|---|---|---|---|---|
| tt | 1.037 | 0.874 | 1.777 | 66.1 | 0.9937 | 18.5 / 14 |
| ss_cold | 1.226 | 0.448 | 1.410 | 53.7 | 0.9945 | 25.3 / 19 |
| ss_hot | 1.297 | 0.327 | 1.507 | 62.1 | 0.9956 | 26.1 / 23 |
| ff_cold | 0.805 | 1.391 | 2.065 | 74.4 | 0.9872 | 15.3 / 9 |

rout is the pump's drop over 8.5 mA, and delta_v is the rail's settled step above the sensed
anode, 1.0 V less the loop's static error. A parameter cannot see the temperature, which alone
tells ss_cold from ss_hot, so each deck's control section first runs 1 ns, reads a thermometer
(a B source of value temper, tied to nothing else), sets `cold` with alterparam and restarts.
That costs about 3 s a run.

Two faults showed in the first runs with these levels. The OTA's first stage was free at the
operating point, so on release VG fell 0.3 to 0.5 V within 10 ns at tt and VDDOD rose 75 mV;
o1 and the Miller capacitor's node are now set too. At ff_cold the ceiling in the level
expressions (4.40 V less VDDP) lay 4 mV under VC's need, so the deck forced VG to 0 and VDDOD
started at 4.16 V; the expression now takes the ceiling's own divider ratio, 4.476 VREF. With
both, every corner starts within 3 mV of its settled rail, and the windows open 0.6 us after
the data starts (0.8 us below VF 2.5 V, where the loop runs near the floor's handover and the
start fits less well: ss_hot at VF 2.2 V moved 8.0 mV before a 0.61 us window). With PRBS data
the mean anode sits 4 to 6 mV above the loop deck's, so the channel deck has its own anode
levels; with the loop's, the ss_cold window at 1.25 Gb/s was refused (5.1 mV).

## Levels on the mended level shifter

With the mended clock level shifter of salto_pump the clean-clone run refused three windows:
the channel at ff_cold, 1 Gb/s (VDDOD moved 9.4 mV in the 0.2 us before the window), the
channel at ss_cold, 1.25 Gb/s (5.5 mV), and the stability deck at ss_cold (VG drifting 0.75
mV/us). The levels were measured again, in a 3.2 us loop run and a 2.6 us channel run at each
corner at VF 2.8 V (schematic, 2026-12-22), and the channel deck now has its own:

| Corner | loop: rout (ohm), VG drop (V) | channel: rout (ohm), VG drop (V), anode below VF (mV), o1 (V) |
|---|---|---|
| tt | 66.5, 2.425 | 64.0, 2.431, 15, 1.776 |
| ss_cold | 54.6, 2.560 | 53.2, 2.593, 15, 1.4105 |
| ss_hot | 62.4, 2.673 | 61.5, 2.680, 23, 1.5065 |
| ff_cold | 74.9, 2.208 | 69.8, 2.208, 9.5, 2.066 |

With data the pump drops 8 to 43 mV less than with the loop deck's square wave. In those runs
every channel start passes the 5 mV check at 0.61 and 0.81 us.

## Stability deck

The stability deck's operating point settled with LOOP_ON at 0.95 V and clkp at 0.87 V, so
the OTA's soft-start node was discharged (24 mV) and the run began with VC at -0.47 V and VDDOD
0.8 V low (ff_cold, 2.5 mA, scratch copy, 2026-12-22). The first fit window opened on the tail
of that: VDDOD drifted -0.95 mV/us and the window was refused. The loop decks' start did not
show it. The deck now sets LOOP_ON, clkp, lox and the soft-start node too, and the same run's
clock-averaged VDDOD then holds within 0.8 mV from its first 0.6 us on.
