# salto_pump: output resistance lost at the clock edges

## Symptom

The first doubler, with 1000 µm transfer PMOS, 300 µm charge NMOS and bottom-plate drivers of about 8 ohm, gave an output resistance of 100 ohm at 6.6 mA with VC held at 1.0 V (schematic, tt). The architecture asks for at most 75 ohm, and 1/(2·f·Cfly) is 50 ohm.

## Cause

The latch level shifter falls fast and rises slowly, so the falling bottom plate always led the rising one by about 0.25 ns. While one top plate fell past VDDOD, the other was still low and held its transfer PMOS on, so VDDOD discharged into the falling plate. VDDOD dipped about 45 mV at every edge, which is about 20 pC of charge returned per edge. Around the crossing itself both top plates sit near VC + VDDP/2 and both charge NMOS conduct backwards into VC.

## Fix

A weak cross-coupled inverter pair ties the first stages of the two driver chains together, so both bottom plates cross at mid-rail. The final drivers were doubled to 1800/560 µm to sharpen the edges. The switches were then made smaller, because the reverse flow at the edges grows with their width: 600 µm PMOS and 210 µm NMOS gave the lowest output resistance.

## Result

71 ohm at 7.1 mA with VC held at 1.0 V, and 65 ohm in closed loop at 8.6 mA (schematic, tt). The drivers draw about 9 mA from VDDP, most of it at the edges.
