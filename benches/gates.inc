* the coupler's output held at a level, for the decks that drive the driver's gates directly:
* its common mode of 0.55 VDDP from the divider's 60 kohm, gatep - gaten = gate_diff
.param cm={0.55*vddp}
vgatep gate_sourcep 0 {cm+gate_diff/2}
vgaten gate_sourcen 0 {cm-gate_diff/2}
rgatep gate_sourcep gatep 60k
rgaten gate_sourcen gaten 60k
