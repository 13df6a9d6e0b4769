# Layout: the extracted pump did not regulate in the loop bench

## Symptom

With salto_pump and salto_feedback taken from their extracted netlists (`layout` and `extracted`
keys in a scratch copy of the channel's configuration), the loop bench at VF 2.8 V gave VDDOD
below the anode: the least headroom was -0.907 V at tt, -0.608 V at ff_cold and 0.008 V at ss_hot,
and the modulation collapsed. With the extracted salto_feedback alone and the pump from its
schematic, the same bench at tt gave 0.961 to 0.992 V, as the schematic does. A repeat at tt on
2026-12-21 gave -0.907 V again, with the top plates frozen at 2.0 and 1.08 V and VDDOD at 1.9 V.

## Cause

The pump stopped switching because its clock path could not drive the drawn wiring. Node voltages
of the extracted and the schematic pump in the same 100 ns run at tt showed it step by step.

| Node | Schematic | Extracted, first layout |
|---|---|---|
| CLKP, high phase | 1.8 V within 0.1 ns | rises with a 4 ns time constant, 1.52 V at the end of the phase |
| ck, peak | 1.8 V | 1.29 V |
| lsa, lsb | full 0 to 3.3 V swing | stuck near 3.2 V and 0 V |
| B1, B2, T1, T2 | switching | static |

The extraction of that layout carried 0.33 pF on CLKP, 0.19 and 0.40 pF on ck and ckb, 0.48 and
0.43 pF on lsa and lsb, and 0.49 pF on each of da1 and db1, where the schematic has a few gates.
Two features of the drawing put it there. The pump's ports ran from the cell's left edge, so CLKP
was 1.3 mm of metal4 to the clock inverter in the centre, which salto_ctrl's clock gate cell
(sky130_fd_sc_hd__dlclkp_1) could not charge within a half period. And every device terminal rose
350 to 400 µm on metal3 to tracks laid above the 11-row MIM arrays, while the hold devices and
the VC regulation (series device, floor and ceiling) filled 0.89 mm of the row between the two
level shifters, so each net joining the halves crossed it. The lost-clock detector was not the
trigger: it held the pump only while the weak ck failed to discharge dta, and released it
within 100 ns, after which the pump still stood because the level shifter never flipped. The
merge step was not at fault either. Its netlist holds the schematic's devices, total widths per
connection and net names exactly, and with every extracted capacitor removed the extracted
devices regulated at tt with 46 mV pp of ripple.

With the clock path mended, the remaining wiring on the level shifter still cost ripple and
supply current. The latch level shifter rises through a 2 µm PMOS, so load on lsa and lsb
slows its rising edge, and the skew between the two bottom plates returns (see the edge-skew
note). Scratch runs at tt on the extracted netlist with the capacitors of some nets removed
showed where it comes from.

| Capacitors removed (extraction after the first fix) | Ripple (mV pp) | VDDP current (mA) |
|---|---|---|
| none | 96.9 | 40.8 |
| all of the pump's | 46.1 | 26.8 |
| those between supply and power nets only | 100.8 | 38.8 |
| lsa, lsb | 60.7 | 32.4 |
| ina, inb | 80.9 | 36.3 |
| da1, db1 | 87.9 | 36.6 |
| ina, inb, lsa, lsb, ck, ckb | 60.3 | 29.8 |
| schematic pump, for comparison | 55.4 | 29.3 |

The n-well capacitance is not what was missing. Magic's sky130A technology gives every n-well an
area capacitance to the substrate (0.12 fF/µm²), and the extracted netlist carries it in the
capacitor from w1 and w2 to VSS (0.17 pF each, with some wiring). The drawn transfer well
(transfer PMOS, selector devices and steering PMOS) covers 1168 µm² with 287 µm of edge, which
gives 0.14 pF from Magic and about 0.14 pF from the kit's n-well junction model at 3.8 V. The schematic's 0.7 pF estimate assumed
4500 µm² of well. With its wiring, w1 carries 0.25 pF in all.

## Fix

`layout/salto_core.tcl` now draws the pump this way.

- The hold latch, its switch and well selector, the VG hold device and the VC regulation stand at
  the pump's left end. Between the halves are only the clock inverters, the EN inverter, the
  lost-clock detector and the run logic, 135 µm of row instead of 0.89 mm.
- Each half's steering switches sit beside its level shifter, after its driver chain.
- A net whose track crosses no multi-row MIM array runs low, 1.5 µm above the devices under it,
  with the low tracks packed at a 2 µm pitch. The other nets keep their tracks above the arrays.
- The pump's ports run only as far as their risers. They can be reached from metal5.

The feedback is drawn as before. The loads after the fix, from the project's extraction:

| Net | First layout (fF) | Now (fF) |
|---|---|---|
| CLKP | 327 | 4 |
| ck, ckb | 193, 404 | 16, 31 |
| lsa, lsb | 477, 431 | 32, 37 |
| ina, inb | 342, 338 | 16, 16 |
| da1, db1 | 486, 479 | 63, 64 |
| hold, hla, run | 667, 545, 343 | 703, 696, 590 |

The hold, hla and run nodes now cross the pump to the left end. They are static while the pump
runs. The start-up and lost-clock benches were not run with the extracted core.

## Result

Loop bench, VF 2.8 V, salto_pump and salto_feedback extracted, 2026-12-21, against the schematic
figures of the channel's sign-off run of the same date.

| Corner | Modulation (mA) | Headroom min to max (V) | Ripple (mV pp) | Efficiency (%) | Schematic |
|---|---|---|---|---|---|
| tt | 5.774 | 0.933 to 0.998 | 65.2 | 31.5 | 5.79, 0.944 to 0.999, 54.9 mV, 34.2% |
| ss_hot | 5.732 | 0.930 to 0.979 | 48.7 | 36.3 | 5.74, least headroom 0.944 |
| ff_cold | window at 1.51 µs refused | | 95.4 over the last 0.6 µs | | greatest headroom 1.009, 66.0 mV |

The pump regulates at all three corners. At ff_cold the clock-averaged VDDOD still moved 6.2 mV
in the 0.2 µs before the window, and the ripple exceeds the review's 80 mV. An earlier step of
this fix, with the hold latch still between the halves, was accepted there with 0.908 to 1.013 V
of headroom and 5.82 mA of modulation, but with 105 mV pp of ripple. A scratch run at ff_cold
with 0.45 pF added to each transfer well, which brings w1 and w2 to the schematic's 0.7 pF, was
accepted (0.920 to 1.014 V, 5.82 mA) but kept 93.9 mV pp of ripple.

The ripple lies in the circuit. The level shifter's slow rising edge is too sensitive to the
few tens of femtofarads that any wiring adds. With its two cross-coupled PMOS (MLSAP, MLSBP)
widened from 2 to 6 µm in a scratch copy of the schematic and of the layout script, drawn and
extracted the same way, the loop bench gave these figures.

| Corner | Modulation (mA) | Headroom min to max (V) | Ripple (mV pp) | Efficiency (%) |
|---|---|---|---|---|
| tt | 5.799 | 0.944 to 0.998 | 54.2 | 32.4 |
| ss_hot | 5.733 | 0.938 to 0.975 | 36.9 | 37.3 |
| ff_cold | window refused (9.9 mV) | | 78.8 over the last 0.6 µs | |

The same widening made in the present extraction's netlist alone was accepted at ff_cold with
0.940 to 1.010 V, 5.82 mA and 70.1 mV pp, and the drawn version with 0.45 pF added on each well
was refused again (6.7 mV). The ff_cold window thus sits at the 5 mV limit, and whether it is
accepted changes from one small change to the next. That is the pump's wander, which the
channel's pending list already holds for the schematic. With the extracted core it sits at or
above the limit at ff_cold, added well capacitance does not settle it, and it has to be removed
at its cause before the channel's benches can take the drawn core.

A loop run with the extracted core took 2.1 to 2.5 CPU minutes against 1.3 with the
schematic core, so the channel's benches would need about 1.8 times their present minutes with
the core extracted. The channel's sign-off keeps salto_pump and salto_feedback on their schematics
until then.

## Result with the schematic change

MLSAP and MLSBP are 6 µm in the schematic and the layout, with the VDD-absent hold, the well
pull-ups and the level-shifter keepers of the review-runs note drawn in, and the benches run at
reltol 5e-4 (wander note). The loop bench at ff_cold, VF 2.8 V, with salto_pump and
salto_feedback extracted (scratch copy of the channel's configuration with their layout keys,
2026-12-21) accepted its window and gave 5.81 mA of modulation, 0.934 to 1.004 V of headroom,
70.4 mV pp of ripple and 28.8% efficiency. The run took 297 s against 90 to 95 s for the
schematic core at the same corner in the same session, so with the core extracted the channel's
sign-off would take about three times its present 150 CPU minutes. The channel's configuration
keeps the schematic core for that reason, and the row stays listed.

## Cost measured again

The figure of three times came from runs on a machine loaded by three other workers. Plain
ngspice reruns of the same loop decks, side by side on the same machine with `rusage`, gave 165
against 135 s of analysis at tt (VF 2.8 V) and 201 against 172 s at ff_cold, 1.2 and 1.17 times
the schematic core, with 11% more time points (2026-12-21). With device bypass (bypass note)
meant to pay for that, the channel's configuration was set to simulate salto_pump and
salto_feedback from their extractions in every bench, and the whole sign-off was run in a clean
clone. It failed. The settled starts take VC and VG from the schematic pump's output resistance,
and at ss_cold the extracted pump was still climbing to its level at every window (VC 1.24 to
1.26 V at the loop window, VF 2.8 V), so the loop, channel and start-up windows there were
refused. The planted Miller-capacitor fault patches the schematic, which the extracted runs no
longer read, so it went uncaught. The whole run also took 312 CPU minutes, with the driver
references of that day. The channel's configuration went back to the schematic core.
