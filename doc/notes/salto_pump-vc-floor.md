# salto_pump: VC floor set too low for the real output resistance

## Symptom

With the floor resistor at 7 kohm the floor was 0.49 V at 50 µA of IFLR, and at VF 1.6 V VDDOD rested 0.12 V below VDDP at 9.5 mA (schematic, tt). The pump should rest near VDDP + 0.05 V.

## Cause

The floor was sized for an output resistance of 50 ohm. The doubler gives about 65 to 70 ohm with its switches and edge losses, so the drop at full load is about 0.6 V rather than 0.43 V.

## Fix

The floor resistor is 9.6 kohm, so the floor is about 0.48 V plus the 0.1 V that the clamp gains from running at half the replica's current density. IFLR scales it with the load.

## Result

At 8.6 mA VDDOD rests at VDDP + 0.03 V for VF 1.6 V and VDDP + 0.05 V for VF 2.2 V, with the least top plate at 0.31 V (schematic, tt).
