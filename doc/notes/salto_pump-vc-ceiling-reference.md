# salto_pump: reference of the VC ceiling

## Design

The ceiling compares (VC + VDDP)/3 against 0.824·VDD and turns on a 300 µm NMOS shunt from VC to VSS. At VDD 1.8 V it holds VC + VDDP at 4.44 V with the clock stopped and the series device fully on (schematic, tt). Regulation at VF 2.8 V and 8.6 mA needs VC + VDDP of about 4.34 V, and the shunt is then below 1 µA.

## Open problem

The pump has no reference but its supplies, so the threshold moves with VDD. Over 1.71 to 1.89 V it spans 4.23 to 4.67 V, against a window of about 4.35 to 4.45 V between regulation at VF 2.8 V and the 4.5 V device limit. A level derived from VREF (or a bandgap) is needed, which changes the pump's ports, so the first cut keeps the VDD-based level and is met at tt only.
