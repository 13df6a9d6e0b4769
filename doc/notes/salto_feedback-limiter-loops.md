# salto_feedback: the VC ceiling and over-voltage limiter loops

Two loops take over from the regulation loop when it asks for more than the pump may give. The VC
ceiling in salto_pump shunts VC to VSS once VC + VDDP passes 0.824·3·VDD (4.45 V at VDD 1.8 V),
and the over-voltage limiter in salto_feedback pulls VG towards VDDP once VDDOD passes about
4.33 V. In both cases the OTA rails VG low, because the anode it senses sits below its target,
and the local loop alone sets the rail. Each was run once at tt from the settled start of the
stability bench (8.5 mA or 2.5 mA codes, data held at zero, logic held by .ic), for 4 us, on the
schematic of 2026-12-20 with CC 2.57 pF and CFA 80 fF. RDEG was then 40 kohm, one step before
the 43 kohm now drawn; the OTA is railed in both runs, so it does not enter.

## Runs

| Case | Ceiling run | Limiter run |
|---|---|---|
| Stimulus | bench VCSEL with vf 3.3 V, 8.5 mA codes | VCSEL left out (pad capacitance only), 2.5 mA codes |
| Loop in control | VC ceiling, VC + VDDP = 4.44 V | VC ceiling, VC + VDDP = 4.44 V; limiter at its threshold |
| VG in the last 2 us | 0.00 V (OTA railed low) | 0.00 V (OTA railed low) |
| VDDOD, raw peak | 3.943 V | 4.439 V |
| VDDOD, 10 ns average, peak | 3.924 V at 0.5 us | 4.377 V at 0.5 us |
| VDDOD settled (10 ns average) | 3.903 V | 4.309 V |
| Residual, pp of the 10 ns average in each 0.2 us span of the last 1 us | 0.16 to 0.41 mV | 3.9 to 12.1 mV |
| Limit cycle | none | none |
| CPU time | 4.3 min | 4.1 min |

## Ceiling loop

With the anode near 3.09 V the regulation loop asks for VDDOD of about 4.1 V, which needs
VC + VDDP above the ceiling. VC rises to 1.15 V within 0.5 us, the shunt takes it back to 1.138 V,
and VDDOD settles at 3.903 V with no overshoot of the 10 ns average beyond 21 mV above its final
value. The residual movement of the 10 ns average is below 0.5 mV pp, so the ceiling loop settles
without a limit cycle.

## Limiter loop

With the VCSEL open the anode follows VDDOD up, so the regulation loop asks for ever more, and VG
rails low. At tt the ceiling stops VC + VDDP at 4.44 V, and at 2.5 mA this puts VDDOD at 4.31 V,
just under the limiter's threshold. The limiter then sits in its linear range (its gate drive ovg
at 2.45 V against 3.22 V at rest) but cannot beat the OTA's 40 uA sink on VG, so it is the ceiling
that holds the rail. VDDOD peaked at 4.44 V raw, below the 4.5 V device limit, and settled at
4.31 V. The 10 ns average still moves 4 to 12 mV pp in 0.2 us spans, about a third of the 200 MHz
ripple at this light load, with no growth over the last 1.5 us.

So at tt the limiter loop was reached but not taken into control. It only leads where the ceiling
lies above 4.33 V plus the pump's drop, that is at VDD above about 1.8 V with the present
VDD-based ceiling. No run was made there. Once the ceiling takes its level from VREF, the limiter
is a backup whose own loop has yet to be shown in control, for example with the ceiling disabled
in a scratch copy of the pump.
