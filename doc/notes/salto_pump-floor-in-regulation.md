# salto_pump: VC floor engaged while the loop regulates

## Symptom

At ff_cold and VF 2.8 V the loop had settled, but the clock-averaged VDDOD wandered 6 to 10 mV pp in every 0.2 µs, so every ff_cold window was refused (loop bench, schematic). VC's sawtooth ran from 0.60 to 0.95 V.

## Cause

At VDDP 3.6 V the regulated VC is only about 0.2 V plus Iload·Rout, and the sawtooth's lowest point reaches the floor follower. The follower is a 640 µm source follower whose current rises about a decade per 0.1 V: in a DC sweep it sources 0.1 mA at VC = 0.74 V and 8 mA at 0.53 V (ff, -40 C, IFLR 50 µA, schematic), so each sawtooth dip turned it on. Lowering the floor enough to clear the dips would have left VDDOD resting well below VDDP at VF 1.6 V.

## Fix

The follower's drain is fed through MFLE, a 160 µm NMOS from VDDP whose gate is VG. While the loop needs the series device VG sits 1.9 to 2.6 V below VDDP, MFLE's source can rise no higher than VC, and the floor cannot conduct. Where no boost is needed the OTA holds VG at VDDP, MFLE passes the floor's full current, and the floor sets VC as before. The floor resistor stays at 9.6 kohm.

## Result

In a scratch run of the loop deck at ff_cold, VF 2.8 V, 8.6 mA (schematic, 2026-12-20), VG was 1.39 to 1.49 V, VC never fell below 0.60 V, and the follower's drain stayed within 52 mV of VC. A DC sweep of MFLE alone at ff and -40 C with its gate at 1.45 V gives 12 µA with its source at 0.60 V and 0.6 µA at 0.70 V, so the floor supplies at most about 0.2% of the load at the deepest dip. With the floor gated, the ff_cold window was still refused (12 to 15 mV in 0.2 µs) while the floor and the ceiling were both idle. That remainder came from the floating transfer wells (see the well-wander note). With the well estimate added, the loop bench at ff_cold, VF 2.8 V accepted its window and gave 5.81 mA of modulation and a headroom of 0.942 to 1.009 V (schematic, 2026-12-21).

MFLE was taken out again when the load step stalled where the floor hands over to the series
device; the floor now reaches the OTA only through its current past a threshold (floor
hand-over note).
