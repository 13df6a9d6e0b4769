# salto_pump: the load step stalls where the VC floor hands over to the series device

## Symptom

After the 2.5 to 8.5 mA load step the rail can rest on the VC floor, under its target, and
recover late. At ff_cold, with the load-step bench run to 5 us (step at 1 us), the first runs
on the present pump gave (schematic, 2026-12-22):

| VF | Rail after the step | End of the 3.3 us bench run |
|---|---|---|
| 2.80 V | 3.53 V at 0.2 us, sags to 3.465 V at 1.6 us, back at 3.60 V by 2.3 us | still rising 5.3 mV in the last 0.2 us, refused |

Run to 5.5 us, the step at ff_cold gave settled_us (the time from which the rail stays within
2% of its levels before and after the step) 3.19 us at VF 2.75 V, 2.14 us at 2.78 V and 1.79 us
at 2.8 V, and a ring ratio of 0.846 at 2.75 V, where the late sag, 91 mV under the settled rail
3.0 us after the step, was the second excursion after a 104 mV rise at the code change.

The same bench at VF 2.8 V gave 1.53 us on 2026-12-21, before the clock level shifter was
mended, so the row was met only because the late sag fell just inside the run. The sag moves
later as VF falls towards 2.75 V, and at tt, ss_cold and ss_hot the same hand-over happens at
lower VF, where it is a collapse rather than a sag (load-step bench to 5 us, this pump):

| Corner, VF | Deepest point after the step | When |
|---|---|---|
| tt, 2.65 V | -491 mV | 0.6 us |
| ss_hot, 2.4 V | -656 mV | 0.25 us |

Both recover within 2% in about 1.1 us, so the recovery row does not see them.

## Cause

The code change first dips the anode for some tens of ns, the sense follows and the OTA drives
VG towards VDDP, so the series device MSER turns off and the floor follower carries the load
with VC near its floor. The floor is fed through MFLE, an NMOS whose gate is VG: it feeds the
floor only while VG stands a threshold above VC, a level referred to VSS. MSER conducts only
once VG is a threshold below VDDP, a level referred to VDDP. At VDDP 3.6 V the two ranges
overlap; at 3.3 and 3.0 V they leave a gap. The whole pump load leaves through VC, which holds
80 pF, so whenever the floor and MSER together give less than the load VC falls at about 0.1
V/ns, and VDDOD follows. Where the floor-held rail lies only 10 to 60 mV under the target
(ff_cold, VF 2.75 to 2.8 V) the OTA's error is small, its degenerated first stage moves VG at
0.1 to 0.5 V/us, and the rail rests on the floor for a microsecond or more before the gap is
crossed.

## Attempts

All in scratch netlists, load-step bench to 5.5 or 6 us, schematic, 2026-12-22. The first three
keep MFLE; the others take it out.

| Change | ff_cold, VF 2.75 / 2.78 / 2.8 V: recovery (us), ring ratio | Other corners |
|---|---|---|
| MFLE 320 µm, MWIND 2/0.5 µm | 0.11 / not run / 1.43 | not run |
| MFLE 320 µm, and MCCS, an NMOS with its gate on VDDP between the Miller capacitor and VG, so that VG leaves VDDP without slewing CC | 0.105, 0.37 / 0.81, 0.80 / 1.01, 0.005 | ff_cold VF 2.8 V in the 3.3 us bench refused again (a second dip 2 us after the step); the loop bench at ff_cold, VF 2.8 V rested 15 mV over its target with VC 55 mV lower, the floor taking part in regulation |
| MFLE a 100 µm PMOS from VDDP, its gate pulled down by 100 kohm and up by MSR, a 1/0.5 µm replica of MSER on MSER's source, so the floor is fed until MSER conducts; with MCCS | not run / 0.10, 0.049 / 0.087, 0.29 | tt VF 2.65 V: 1.55 us with a -361 mV collapse; ss_hot VF 2.3 V: 2.89 us with -444 mV, VF 2.4 V: 1.56 us with -491 mV |
| No MFLE: the follower's drain on VDDP | not run / 0, 0.72 / not run | the rail rested 44 mV under its settled level for 1.8 us while VG came back from VDDP |
| No MFLE; a unit of MFL (1/320) on its gate and source sinks from fa | VF 2.78 V: VDDOD settled 101 mV over its level before the step | tt 2.65 V: 90 mV over; the floor's share of VC's sawtooth dips reaches fa |
| No MFLE; the unit's current past IFLR/4 mirrored 1:1 into o1 | 0.13, 0.40 / 0.11, 0.53 / 0.09, 0.64 | tt 2.65 V: 0, 0.79; ss_hot 2.4 V: 0.10, 0.57 |
| as above, 1:4 into o1 | 0.13 with the end window refused (a 50 MHz wobble of ±1.5 mV) / 0.11, 0.23 / 0.09, 0.26 | tt 2.65 V: 0.08, 0.36; ss_hot 2.4 V: 0.14, 0.28 |
| as above, 1:4 into cz | 0.13, 0.90 / 0.11, 0.47 / 0.09, 0.52 | tt 2.65 V: 0, 0.53; ss_hot 2.4 V: 0.09, 0.23 |
| as above, 1:8 into cz | 0.13, 0.89 / 0.11, 0.20 / not run | tt 2.65 V: 0, 0.17; ss_hot 2.4 V: 0.11, 0.10 |
| as above, with 100 kohm in series with the followers' gate | 0.09, 0.0002 / 0.11, 0.0008 / 0.12, 0.0012 | tt 2.65 V: 0.15, 0.0002; ss_hot 2.4 V: 0.18, 0.024; below the hand-over the rail settled up to 186 mV over its level before the step (ss_hot 2.2 V), ring 0.237 at ss_cold 2.2 V |

The replica gate shows the mechanism: at ss_hot it cut the floor once MSER carried about 4 mA,
half the load, and VC fell from 0.58 to 0.08 V within 0.1 us. A gate with a fixed threshold
cannot follow a load that the ITOT code moves from 2.5 to 8.5 mA.

Even where the replica gate kept the hand-over clean (ff_cold, VF 2.8 V), the rail rested 24
mV under its target for about 1.5 us while VG came back from VDDP, after an 85 mV rise at the
code change, so the ring ratio was 0.29: a clean hand-over also needs VG to return faster than
the OTA's small-error slew.

Without MFLE the hand-over has no gap: the floor is a follower, and it stops conducting as MSER
lifts VC. The rest of the work was VG's return. A copy of the floor's current into the OTA works
only past a threshold, or the floor's share of VC's sawtooth dips moves regulation. Into o1 the
copy meets the nulling resistor RZ, about 100 kohm, as a proportional path of gain near nine, and
with it the floor, MSER and the OTA rang at half the clock; into cz, the Miller capacitor's plate
past RZ, VG integrates it. The ring ratios left came from the rise at the code change: the floor
follows IFLR at once and lifts VC 0.28 V before the load current has risen, so the rail kicks up
60 to 100 mV and the later settling below the new level counts as a second excursion. A resistor
on the floor's gate removed that rise; the floor then rested too high where it shares the load
with MSER, which a lower floor resistor mended.

## Fix

- MFLE is gone and MFL's drain is on VDDP.
- MFLS, one unit of MFL on the same gate and source, copies 1/320 of the floor's current into
  FLI, where MFST, a 2.5/1 µm copy of IFLR's diode, supplies IFLR/4. Only a floor carrying more
  than about half the load pulls FLI down and turns on MFSD, a diode in salto_feedback; MFSM, eight
  units of it, puts eight times that excess, up to about 120 µA, into cz, so VG leaves VDDP at up
  to about 60 V/us and MSER takes the load.
- RFLG, 100 kohm, in series with the followers' gate, which holds about 1.6 pF: the floor follows
  a code change over about 0.15 us instead of kicking VC up.
- RFL from 9.6 to 7.6 kohm. With the floor sharing the load with MSER its follower runs lighter,
  and without MFLE's drop it rested about 0.1 V higher; the lower resistor puts the floor-held rail
  back near VDDP + 0.05 V at tt (3.349 V at 8.5 mA, VF 2.5 V).
- In the loop deck, the ff_cold step is 0.977 V (the start was 10 mV high and the window passed
  by 0.3 mV), and at VF 2.2 V the ss corners start with VG where the floor's share leaves it.

FLI is a port of both cells, routed in salto_core like VG (core-routes note).

## Result

`signoff sim signoff/salto.toml channel loop startup stability vtoi loadstep`, schematic,
2026-12-22, with these netlists: every row met except the efficiency stretch goal (35.4% at tt,
as before). The last column is the clean-clone run of 905fc8d, before this change.

| Row | tt | ss_cold | ss_hot | ff_cold | Before |
|---|---|---|---|---|---|
| loadstep_recover (us, VF 2.8 V) | 1.046 | 1.028 | 1.246 | 0.162 | 0.825, 0.956, 1.132, refused |
| loadstep_ringing | 0.000001 | 0.0035 | 0.0034 | 0.0010 | at most 0.002, ff_cold no value |
| review_loadstep_handover (us, VF 2.75 / 2.78 V) | | | | 0.116 / 0.137 | 3.19 / 2.14 |
| review_loadstep_handover_ringing | | | | 0.00006 / 0.0023 | 0.846 / 0.0005 |
| review_loadstep_recover_anode (us) | 0.907 | 0.988 | | | 0.801, 0.954 |
| startup_settle (us) | 1.430 | 1.817 | 1.821 | 1.204 | 1.604, 1.962, 2.043, 1.523 |
| stability (deg) | 64.5 | 67.0 | 64.8 | 63.4 | 64.5, 66.8, 64.6, 62.9 |

The step at VF 2.8 V now dips the rail by about 0.2 V for 0.1 us, where the floor used to lift
VC at once, and it is back within 2% about 0.2 us later than before at tt, ss_cold and ss_hot.

## VF sweep

The load-step bench from a settled start at 1.8 us, run to 6 us (schematic, 2026-12-22, these
netlists; 2.75, 2.78 and 2.8 V at ff_cold from the 5.5 and 3.3 us runs above). settled_us and
the ring ratio as the post computes them; shift is the settled level after the step less the
level before it.

| Corner | VF (V) | settled_us | Ring ratio | Deepest dip (mV) | Shift (mV) |
|---|---|---|---|---|---|
| ff_cold | 2.6 / 2.7 / 2.75 / 2.78 / 2.8 | none / 0.11 / 0.12 / 0.14 / 0.16 | 0.047 / 0.011 / 0.0001 / 0.002 / 0.001 | 177 to 245 | +92 / +33 / -8 / -8 / -11 |
| tt | 2.45 / 2.5 / 2.6 / 2.65 / 2.8 | none / 0.13 / 0.17 / 0.86 / 1.05 | 0.054 / 0.026 / 0.001 / 0.000 / 0.000 | 200 to 418 | +99 / +52 / -7 / -7 / -8 |
| ss_cold | 1.9 / 2.1 / 2.2 / 2.3 / 2.4 / 2.8 | none / none / none / 0.16 / 1.01 / 1.03 | 0.239 / 0.219 / 0.203 / 0.140 / 0.001 / 0.003 | 176 to 648 | +133 / +130 / +87 / -9 / -12 / -4 |
| ss_hot | 2.2 / 2.3 / 2.4 / 2.8 | none / 0.17 / 1.15 / 1.25 | 0.091 / 0.049 / 0.000 / 0.003 | 201 to 577 | +105 / +14 / -15 / -19 |

Where the target meets the floor-held rail (ff_cold 2.7 to 2.8 V, tt 2.5 to 2.65 V, ss_cold
2.3 to 2.4 V, ss_hot 2.3 to 2.4 V) the worst figures are 1.15 us (ss_hot, 2.4 V) and a ring
ratio of 0.140 (ss_cold, 2.3 V). At VF 2.8 V the worst is 1.25 us at ss_hot.

## Left open

Below that band the target lies under the rail that the floor holds at 8.5 mA, and the floor's
level at ITOT code 20 and 8.5 mA stands higher than at code 5 and 2.5 mA, so the step moves the
rail up onto it: 52 to 133 mV over its level before the step, more than 2% at all four corners.
It settles there within 0.2 us, but it does not come back within 2% of where it was, so
settled_us has no value, and at ss_cold from VF 1.9 to 2.2 V the overshoot above the new level
gives a ring ratio of 0.203 to 0.239. The pump before this change did the same: +115 mV and a
ring ratio of 0.883 at ss_cold and VF 1.9 V, +75 mV at tt and VF 2.45 V (same bench, netlists
of 905fc8d). The floor's tracking of the load through IFLR sets that shift; it is listed in
the pending list (loadstep_below_floor).
