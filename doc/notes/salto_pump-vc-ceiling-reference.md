# salto_pump: VC ceiling referred to VREF

## Symptom

The first ceiling compared (VC + VDDP)/3 against 0.824·VDD, so its threshold spanned 4.23 to 4.67 V over VDD's range. At ss_hot and VF 2.8 V it sat below the 4.40 V that regulation needed, VC rested on it and headroom_min was 0.824 V against 0.85 V (loop bench, schematic).

## Cause

The pump had no reference but its supplies, and its output resistance of 65 to 71 ohm left no room between regulation at VDDP 3.0 V and the 4.45 V that keeps a restarted clock from pumping VDDOD toward 2·VDDP.

## Fix

VREF now reaches the pump from the core level. A 2 x 50 kohm sum of VDDP and VC over a 20 kohm leg (RCS1 to RCS3) is compared with VREF by a PMOS pair with a 10 µA tail from VDDP, because VREF at 1 V is too low for an NMOS pair at ss and -40 C. The comparator drives a 600 µm NMOS shunt from VC to VSS, twice the first one, so that the shunt sinks the series device's full current within 4.45 V at every corner. A 0.8 pF MIM capacitor on the sum node makes the comparator answer to the average of VC rather than to the peaks of its 200 MHz sawtooth, which reached the threshold at ff_cold.

The window was widened from the other side. The flying capacitors went from 100 to 120 pF each (CL from 520 to 450 pF and CVC from 50 to 80 pF, the same MIM area), and the switches from 210/600 µm to 420/1000 µm, which brought Rout from 71 to 64 ohm at ss_hot in the core block bench. At tt the wider switches gave no gain, and they cost efficiency (see the efficiency note).

## Threshold

DC sweeps of VC with the clock stopped, at the transistor corner, VDD, VDDP and temperature of each corner with nominal resistors, which only scale the three sum resistors together (schematic, 2026-12-20). The first four columns are VC + VDDP where the shunt sinks that current with the series device off; the last is where the shunt balances the series device held fully on with no load, the worst case the ceiling has to hold.

| Corner | 0.1 mA (V) | 1 mA (V) | 10 mA (V) | 30 mA (V) | series fully on (V) |
|---|---|---|---|---|---|
| tt, 27 C, VDDP 3.3 V | 4.407 | 4.419 | 4.437 | 4.458 | 4.443 |
| ss, 85 C, VDDP 3.0 V | 4.394 | 4.414 | 4.441 | 4.468 | 4.442 |
| ss, -40 C, VDDP 3.0 V | 4.414 | 4.424 | 4.439 | 4.456 | 4.441 |
| ff, -40 C, VDDP 3.6 V | 4.413 | 4.421 | 4.434 | 4.450 | 4.443 |

## Margin

The margin is the 0.1 mA threshold less the clock-averaged VC + VDDP in regulation at VF 2.8 V and 8.6 mA.

| Run (loop bench, VF 2.8 V, schematic, 2026-12-21) | VDDOD load (mA) | VC + VDDP (V) | Rout (ohm) | margin (mV) | at 8.5 mA (mV) |
|---|---|---|---|---|---|
| tt | 8.24 | 4.289 | 61.6 | 118 | 102 |
| ss_hot | 8.05 | 4.268 | 62.2 | 126 | 98 |
| ss_cold | 7.73 | 4.168 | 53.2 | 246 | 205 |
| ff_cold | 8.37 | 4.332 | 64.7 | 81 | 73 |

The load is the driver's current from VDDOD in the window, and the last column adds the rest of 8.5 mA at the run's Rout. In the same runs headroom_min was 0.943 V at ss_hot (0.824 V before) and 0.931 V at ss_cold.
