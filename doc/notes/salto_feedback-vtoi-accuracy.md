# salto_feedback: I1 error of the V-to-I converter

## Symptom

With a one-stage PMOS-input amplifier driving the I1 device, VREF of 1.000 V appeared across R1 as 0.960 V, and later as 0.983 V (schematic, tt). ΔV follows I1·R2 directly, so the loop settled at VDDOD - Vsense = 0.96 V.

## Cause

The amplifier output must sit at VREF plus the gate-source voltage of the I1 device. With its body on VSS that device needs about 1.25 V, so the output stood at 2.24 V while the PMOS pair's sources were at 2.67 V. The feedback-side PMOS was in triode and the loop gain fell to about 25. Moving the output off the mirror diode's level also left a systematic offset.

## Fix

The I1 device sits in deep n-well with its body on its source, which takes about 0.3 V off its gate voltage. The amplifier became two-stage: a PMOS pair with its bulk on VDDP (so its sources sit high) into an NMOS mirror, then an NMOS common-source stage at the mirror's current density, with a 0.5 pF Miller capacitor and a 20 kohm nulling resistor.

## Result

VREF appears across R1 as 1.00002 V. The V-to-I loop crosses at 5.4 MHz with 90° of phase margin (schematic, tt).
