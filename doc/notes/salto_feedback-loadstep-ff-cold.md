# salto_feedback: OTA wind-up held up the load step at ff_cold

## Symptom

At ff_cold and VF 2.8 V the load-step bench refused its end window. After the 2.5 to 8.5 mA
step VDDOD rested at 3.535 V, 65 mV under its target, drifted down to 3.467 V and came back to
3.60 V about 1.9 us after the step, so the clock-averaged rail still moved 5.5 mV in the last
0.2 us (loadstep bench, schematic, 2026-12-21). The same step recovered in 0.73 to 1.03 us at
tt, ss_cold and ss_hot.

## Cause

A plain ngspice rerun of the ff_cold run folder, with VC, VG, the OTA's nodes and the floor's
currents saved, gives the sequence below (10 ns averages, schematic, 2026-12-21).

| Time after the step | VG (V) | o1 (V) | fb (V) | VC (V) | Floor current (mA) | Series current (mA) | VDDOD (V) |
|---|---|---|---|---|---|---|---|
| before | 2.18 | 2.06 | 2.209 | 0.365 | 0.02 | 2.23 | 3.611 |
| 0.1 us | 3.42 | 1.66 | 1.880 | 0.548 | 7.06 | 0 | 3.632 |
| 0.4 us | 3.49 | 1.41 | 2.105 | 0.500 | 8.91 | 0 | 3.536 |
| 1.0 us | 3.39 | 1.93 | 2.192 | 0.497 | 8.87 | 0 | 3.532 |
| 1.5 us | 2.48 | 2.08 | 2.198 | 0.457 | 8.31 | 0.49 | 3.493 |
| 1.8 us | 1.58 | 2.09 | 2.198 | 0.432 | 1.58 | 7.23 | 3.467 |
| 2.2 us | 1.39 | 2.06 | 2.202 | 0.570 | 0.02 | 8.90 | 3.603 |

At the step the anode dips for a few tens of nanoseconds (the 10 ns average of OUT falls to
1.16 V), so the sense node fb drops by 0.33 V and the OTA reads the rail as too high. It drives
VG to VDDP, and because the Miller capacitor then holds o1 against a node that no longer moves,
the first stage pulls o1 down to 1.40 V, 0.66 V under the 2.06 V at which it regulates.

With VG at VDDP the series device is off and MFLE passes the floor's full current, so the
floor follower carries the whole 8.8 mA and holds VC at 0.50 V. At VDDP 3.6 V this leaves
VDDOD only 65 mV under the 3.60 V target, because at VF 2.8 V and 2 mA in the VCSEL the target
lies right at the level where the floor hands over to boosting. Once fb has recovered, the OTA
sees only 52 mV of error at fa. The first stage brings o1 back at about 0.9 V/us (that error
through the degenerated pair, into CC), so VG stays above 3.3 V until 1.1 us after the step,
and only then falls to 1.39 V, at about 2.5 V/us. Between VG 2.7 and 1.6 V MFLE cuts the floor
off before the series device has taken the load, so VC sags to 0.43 V and VDDOD to 3.467 V.

At the other corners the same wind-up happens, but VDDP is 3.3 V or lower, so the floor-held
rail lies further under the target, the OTA's error is larger and it comes off its rail sooner.
Those corners were not rerun with the nodes saved. The VC ceiling, the hold latch and the
over-voltage limiter took no part (ceiling comparator output at most 0.18 V, hold at VDDOD,
the limiter's gate at 3.54 to 3.55 V throughout).

## Fix

MWIND, a 2/1 µm NMOS from VDDP to o1 with its gate on VG, keeps o1 from winding up. While the
OTA regulates, VG stands at most 0.13 V above o1 (ff_cold, 2.5 mA), far under the 1.5 V or so
that the device needs with its source near 2 V, and it carries nothing. When the OTA drives VG
up, MWIND takes the first stage's current once VG passes o1 by about 1.55 V (10 µA at tt and
at ff and -40 C, from a DC sweep of the device alone with its source at 1.8 V), so o1 stays
within about 0.2 V of where it regulates and VG leaves its rail as soon as the error turns. VG still goes to
VDDP with EN or LOOP_ON low through MVGH and MVGPU, and MWIND then only lifts o1 and turns M2
off. It does not load VG, so the over-voltage limiter pulls VG up as before.

The length sets where the clamp sits, and with it how far below VDDP VG rests where the floor
holds the rail. Without MWIND the first stage winds o1 down there as well (0.76 V at tt and
VF 2.2 V, with VG at 3.20 V). A first cut at 2/0.5 µm needs only about 1.25 V, so it held VG
at 2.97 V at tt and VF 1.6 V. It recovered faster, in 1.35 us at ff_cold, but MFLE then starved
the floor, and VDDOD rested 14 mV lower in the loop bench at tt and VF 1.6 V. At 2/1 µm VG rests
at 3.03 V at tt and VF 2.2 V, and the floor-held rail is 5 to 9 mV lower than before (table
below).

Clamping VG itself below VDDP would not have helped, because o1 would still wind down behind
a fixed VG. Nor was the floor raised to cover the target at ff_cold, because the floor's level
moves with the corner, and at every corner some VF puts the target just above the floor-held
rail.

## Result

From `signoff sim signoff/salto.toml loadstep --samples 0` at each corner, schematic,
2026-12-21, with MWIND at 2/1 µm:

| Corner | recover_us, before | recover_us | ring_ratio | vout_shift_mv | Anode level, VF 2.98 V: recover_us |
|---|---|---|---|---|---|
| tt | 0.73 | 0.734 | 0.00002 | -5.7 | 0.738 |
| ss_cold | 0.90 | 0.909 | 0.00003 | -10.1 | 0.899 |
| ss_hot | 1.03 | 1.034 | 0.0020 | -9.2 | 1.019 |
| ff_cold | end window refused | 1.531 | 0.0002 | -8.4 | 0.736 |

In a scratch rerun of the ff_cold run folder with the nodes saved, o1 fell no lower than
1.87 V (1.40 V before) and VG peaked at 3.44 V, and VG passed 2.7 V 0.98 us after the step
instead of 1.41 us. The handover sag is still there (VDDOD 3.467 V at 1.4 us), and the rail is
back at 3.60 V by 1.7 us, which is what recover_us reads at ff_cold.

The loop bench with `--samples 0` gives the same figures as before at VF 2.8 V, with the
ripple within 0.3 mV pp: 5.81 mA and 0.942 to 1.005 V with 63.8 mV pp at ff_cold, and 5.79 mA
and 0.952 to 0.995 V with 43.7 mV pp at tt (schematic, 2026-12-21). Where the floor holds the
rail at tt, the rail rests a few millivolts lower (loop bench at tt, schematic, 2026-12-21; the
first row is a scratch rerun of the same run folders without MWIND).

| tt, loop bench | VF 1.6 V: headroom_min, mean VDDOD | VF 2.2 V: headroom_min, mean VDDOD |
|---|---|---|
| without MWIND | 1.666 V, 3.297 V | 1.078 V, 3.308 V |
| MWIND 2/0.5 µm | 1.652 V, 3.283 V | 1.057 V, not read |
| MWIND 2/1 µm | 1.660 V, 3.291 V | 1.068 V, 3.299 V |

At ss_cold and ss_hot the loop bench gives 5.72 mA least and a headroom of 0.949 to 1.422 V
over the three VF values (schematic, 2026-12-21). The stability bench gives 51.1° at tt (51.2° before) and the V-to-I loop 89.5°.

The startup bench settles in 1.36 us at tt with a 3.775 V peak and a least top plate of
0.109 V. At ff_cold it settles in 1.30 us, but the run reads a 3.857 V peak and a top plate of
-0.943 V, so review_startup_top_plate is missed there. Both fall 26 ns into the run, before EN
rises at 0.1 us, when the pump's switches leave the symmetric operating point (start-up
top-plate note); from EN on the least top plate is -0.047 V and the peak 3.777 V. The same
run folder simulated without MWIND gives the same event (-0.940 V at 30 ns, 3.855 V peak, and
-0.047 V from EN; scratch ngspice rerun, ff_cold, schematic, 2026-12-21), so MWIND does not
cause it. The deck's start is where it has to be mended.
