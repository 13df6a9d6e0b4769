# salto_driver: Itot followed the data

## Symptom

The first cut of the driver gave a modulation amplitude of 5.56 mA for a 6 mA setting on its block bench (schematic, tt, VF 2.8 V). The mirror sourced 7.47 mA during settled ones and 7.82 mA during settled zeros, so 0.35 mA of the steered current was lost.

## Cause

Two effects added up. The output device MOUT has 0.52 pF of gate-drain capacitance, and V(OUT) swings about 0.36 V between ones and zeros. The mirror gate is filtered (RD and CD, a time constant near 60 ns), so each edge moves the gate by Cgd/Ctotal of the swing and the gate does not recover within a run of identical bits. That term was about 0.19 mA. The rest is channel-length modulation at L = 1.5 µm, 0.16 mA between Vsd of 0.81 and 1.2 V, made worse in the mean because the reference diode sat at 1.5 V Vsd.

## Fix

A MIM capacitor CN of 0.65 pF is placed from the dummy-load node to the mirror gate. The dummy node swings 0.29 V against OUT with the same Imod, so CN = Cgd · 0.36/0.29 cancels the edge charge. CN is sized for Cgd only and does not try to cancel the static output conductance, because that would hold only for runs shorter than the gate time constant. A resistor RLS (about 1.5 kΩ) in the reference drain brings the reference to about 1 V Vsd at code 20, close to the output's mean, which raises the mean Itot from 7.65 to 7.85 mA.

## Result

The block bench (schematic, tt) gives 5.74 to 5.75 mA at VF 1.6, 2.2 and 2.8 V, with Itot 7.77 to 7.80 mA at ones and 7.93 to 7.97 mA at zeros. The remaining loss is the static output conductance and about 0.05 mA left in the shunt device at a one.
