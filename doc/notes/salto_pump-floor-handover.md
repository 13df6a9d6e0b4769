# salto_pump: the load step stalls where the VC floor hands over to the series device

## Symptom

After the 2.5 to 8.5 mA load step the rail can rest on the VC floor, under its target, and
recover late. At ff_cold, with the load-step bench run to 5 us (step at 1 us), the first runs
on the present pump gave (schematic, 2026-12-22):

| VF | Rail after the step | End of the 3.3 us bench run |
|---|---|---|
| 2.80 V | 3.53 V at 0.2 us, sags to 3.465 V at 1.6 us, back at 3.60 V by 2.3 us | still rising 5.3 mV in the last 0.2 us, refused |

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

All in scratch netlists, load-step bench to 5 or 6 us, schematic, 2026-12-22.

| Change | ff_cold, VF 2.75 / 2.78 / 2.8 V: recovery (us), ring ratio | Other corners |
|---|---|---|
| MFLE 320 µm, MWIND 2/0.5 µm | 0.11 / not run / 1.43 | not run |
| MFLE 320 µm, and MCCS, an NMOS with its gate on VDDP between the Miller capacitor and VG, so that VG leaves VDDP without slewing CC | 0.105, 0.37 / 0.81, 0.80 / 1.01, 0.005 | ff_cold VF 2.8 V in the 3.3 us bench refused again (a second dip 2 us after the step); the loop bench at ff_cold, VF 2.8 V rested 15 mV over its target with VC 55 mV lower, the floor taking part in regulation |
| MFLE a 100 µm PMOS from VDDP, its gate pulled down by 100 kohm and up by MSR, a 1/0.5 µm replica of MSER on MSER's source, so the floor is fed until MSER conducts; with MCCS | not run / 0.10, 0.049 / 0.087, 0.29 | tt VF 2.65 V: 1.55 us with a -361 mV collapse; ss_hot VF 2.3 V: 2.89 us with -444 mV, VF 2.4 V: 1.56 us with -491 mV |

The replica gate shows the mechanism: at ss_hot it cut the floor once MSER carried about 4 mA,
half the load, and VC fell from 0.58 to 0.08 V within 0.1 us. A gate with a fixed threshold
cannot follow a load that the ITOT code moves from 2.5 to 8.5 mA.

Even where the replica gate kept the hand-over clean (ff_cold, VF 2.8 V), the rail rested 24
mV under its target for about 1.5 us while VG came back from VDDP, after an 85 mV rise at the
code change, so the ring ratio was 0.29: a clean hand-over also needs VG to return faster than
the OTA's small-error slew.

None was kept; the pump is as before. The load-step rows at ff_cold stay open (pending list).
What remains to try: a floor whose supply is limited to a copy of the expected load less MSER's
replica current (IFLR already follows the ITOT code), so that floor and MSER always carry the
load together; or no gate on the floor at all, with the ff_cold sawtooth kept clear of it by
other means (the floor-in-regulation note).
