# salto_pump: floating transfer wells made the rail wander

## Symptom

With the transfer-well selectors in place, the loop window at tt and VF 2.8 V was refused: the clock-averaged VDDOD moved 7.1 mV in the 0.2 µs before it, where the run without selectors had moved 0.8 mV (loop bench, schematic). The start-up run at tt was refused the same way at its end (6.4 mV), although it passed through stretches in which the clock average did not move at all.

## Cause

In the schematic a selected well has no capacitance but the junctions of its own devices, half of them to the top plate and half to VDDOD. Each rising top plate therefore lifted the well by about half its step, and the weak device that ties the well to the top plate could not pull it back within the transfer. The well floated 0.2 to 1 V above its top plate by an amount that changed from cycle to cycle, and the transfer PMOS's body effect changed with it. In a scratch loop run at tt the clock-averaged potentials of the two wells wandered 15 to 19 mV pp in opposite directions, and VC and VDDOD followed. Tying the wells to VDDOD removed the wander (0.7 to 1.0 mV), and so did a strong tie to the top plate (3.0 to 3.6 mV with a 4 µm device), which however let the well follow a falling top plate 0.5 V below VDDOD.

## Fix

Each well carries a 0.7 pF estimate of its n-well to substrate capacitance, for the roughly 4500 µm² of well under a 1000 µm transfer PMOS, until the layout is extracted. With it the well stays within a few hundred millivolts of VDDOD, the weak tie to the top plate is enough, and the strong tie to VDDOD holds it at the edges.

## Result

Core block bench, tt, schematic, 2026-12-21: the top plate stays at least 0.19 V below its well and VDDOD at most 0.06 V above it. Scratch loop run at tt, VF 2.8 V: the clock-averaged VDDOD moved 2.3 to 2.7 mV in the 0.2 µs before each of three window positions, and the loop bench accepted its windows at tt, ss_hot, ss_cold and ff_cold (VF 2.8 V). The start-up runs at tt and ff_cold were still refused at their ends (6.1 and 6.0 mV), with stretches of 3 to 7 mV pp through the last 6 µs at tt, so some wander is left near the 5 mV limit; the first cut's smaller ripple (32 mV pp at tt against 50 mV now, from 520 pF of CL and narrower switches) and the ripple reaching the OTA input are the likely rest. The estimate has to be replaced by the extracted value, and the selector rechecked, once the core is drawn.

The wander left after this fix was not the circuit's. At reltol 1e-3 the clock-averaged VDDOD
takes a random walk of 5 to 10 mV that tighter tolerances remove, with the wells as they are
(wander note).
