# salto_pump: pump clock lost while EN is high

## Symptom

With CLK stopped for 1 µs while EN stayed high, VDDOD sagged from 3.76 V to 2.25 V within 0.2 µs (schematic, tt). The hold PMOS's p+ source on VDDP was then forward-biased by about 1 V into its well on VDDOD, where it carries the load as the base current of a vertical PNP that ngspice does not model, and a top plate reached -0.44 V when the clock came back.

## Cause

Only EN turned the hold on. A stopped clock left the driver drawing its full load from CL while the OTA drove VG low, and the flying capacitor over the high bottom plate followed VDDOD down, so at the restart its top plate fell below VSS by VDDP minus what was left on it.

## Fix

The pump treats a missing clock as EN low. Two timing nodes (dta, dtb) are charged by weak 0.42/8 µm PMOS and reset by ck and ckb, so either one rises past the NOR's threshold if its phase is held for about 14 ns (tt). The NOR of both and of EN's complement gives run, which replaces EN at the level shifter of the hold. While run is low:

| Action | Device |
|---|---|
| VDDOD held near VDDP | MHOLD, now 300 µm so that it carries the full load within about 0.2 V |
| VG pulled to VDDP, series device off | MVGH |
| hold well on the higher of VDDP and VDDOD | MHWA, MHWB |
| bottom-plate drivers fed from their own top plates | MSAN to MSUP |

The first reset of dta or dtb by a returning clock edge releases all of it. The hold well selector covers the first 14 ns, before the detector trips, in which VDDOD can fall below VDDP. Feeding the drivers from the top plates keeps each bottom plate on the same side as its top plate, so the first edge after any stop is an ordinary one.

## Result

Scratch runs of the loop deck with the clock held low from 2.0025 to 3.0025 µs, tt, schematic, 2026-12-21. The forward bias is the largest of the top plates and VDDOD against the transfer wells and of VDDP and VDDOD against the hold well, over the stop and 0.8 µs after it.

| Figure | VF 1.6 V | VF 2.8 V |
|---|---|---|
| VDDOD before the stop (V) | 3.327 | 3.755 |
| VDDOD held during the stop (V) | 3.082 | 3.106 |
| VG during the stop (V) | 3.26 | 3.22 |
| least top plate (V) | 0.197 | 0.144 |
| largest junction forward bias (V) | 0.207 | 0.245 |
| peak VDDOD after the restart (V) | 3.343 | 3.783 |

Before the fix the same stop at tt took VDDOD to 2.25 V, forward-biased the hold PMOS's source by about 1 V and drove a top plate to -0.44 V. The largest forward bias left is a top plate or VDDOD against a transfer well at the first edges after the restart (see the transfer-well note).
