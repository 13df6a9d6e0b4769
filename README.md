# SALTO

SALTO is one channel of a 1 Gb/s VCSEL driver IP on SKY130 (sky130A). It sources a total
current Itot into the anode of a common-cathode VCSEL and steers a modulation current Imod away
from it with the data, so the VCSEL carries Itot for a one and Itot - Imod for a zero. The output
stage runs from its own rail VDDOD, which an on-chip charge pump holds 1.0 V above the
low-pass-sensed anode voltage. The 1.0 V step is I1 R2 with I1 = VREF/R1 and R1, R2 matched
res_high_po units, so it rests on a resistor ratio. Headroom and swing therefore hold as the
forward voltage VF rises from 1.6 to 2.8 V. Where VF + 1.0 V lies below what the pump gives
without boosting, VDDOD rests just above the pump supply VDDP.

```
 INP/INN --> salto_la --> salto_coupler --> salto_driver --> OUT --> pad, 1 nH --> VCSEL
            (3 CML stages) (MIM, divider)     ^   |
 IREF --> salto_bias --> tails, DACs, OTA     | VDDOD   | SENSE (RC, 500 kHz)
                                              |         v
 CLK, EN --> salto_ctrl --> CLKP, LOOP_ON --> salto_pump <-- VG <--- salto_feedback
                                              (doubler)  --- FLI --> (OTA, dividers, I1)
```

## Pins

| Pin | Direction | Range | Use |
|---|---|---|---|
| VDD | supply | 1.71 to 1.89 V | LA, bias, logic, level-shifter inputs, Imod return |
| VDDP | supply | 3.0 to 3.6 V | pump and its clock drivers, feedback, coupler divider |
| VSS | ground | | one ground for the channel |
| INP, INN | input | 100 mV pp differential minimum, AC-coupled on the board | data, terminated 50 ohm a side on chip |
| CLK | input | 100 MHz, 0 to VDD | pump clock |
| EN | input | static, 0 to VDD | enable; low stops the pump, holds VG at VDDP, turns the driver off and holds VDDOD at VDDP |
| ITOT[4:0] | input | static, 0 to VDD | total current, binary, LSB 0.4 mA (8 mA is code 20) |
| IMOD[4:0] | input | static, 0 to VDD | modulation current, binary, LSB 0.25 mA (6 mA is code 24) |
| VREF | input | 1.000 V | sets I1 = VREF/R1 |
| IREF | input | 50 uA into the pin | reference for the DACs, the LA tails and the OTA bias |
| OUT | output | VF plus drops | VCSEL anode, through pad and bond wire |
| VDDOD | output | up to 4.5 V | boosted rail, for observation only |

## Results

The figures below are from the whole `signoff run signoff/salto.toml` of the clean-clone
`.ci/run` of 2026-12-22 on commit db97fc2, which exited 0 with both configurations SIGNOFF OPEN,
at reltol 5e-4 with device bypass (the simulator's settings for every run of the channel's
configuration). The channel's benches simulate every block
from its schematic, salto_pump and salto_feedback included (core_extracted_benches in the
pending list). The drawn core is judged in its own configuration, `signoff run
signoff/core.toml`, which simulates salto_feedback extracted. The typical corner is tt, 27 C,
VDD 1.8 V, VDDP 3.3 V, and the worst value is over the four corners. `signoff/pending` holds
every row that is not met yet, with its reason.

| Row | Limit | tt | Worst | Bench | Source | Status |
|---|---|---|---|---|---|---|
| function_tt (mA, VF 2.8 V, 1 Gb/s) | at least 5.4 | 5.80 | | channel | schematic | met |
| function (mA) | at least 5.4 | 5.80 | 5.78 (ff_cold) | channel | schematic | met |
| eye_dj (ps, 1 Gb/s) | at most 100 | 3.9 | 19.9 (ss_cold) | channel | schematic | met |
| eye_height (% of modulation) | at least 70 | 97.3 | 97.3 (tt) | channel | schematic | met |
| power (mW, Itot 8 mA, VF 2.8 V) | at most 180 | 119.9 | | channel | schematic | met |
| eye_dj_1g25, eye_height_1g25 (stretch) | 100 ps, 70% | 7.7 ps, 97.3% | 19.7 ps (ss_cold), 95.8% (ff_cold) | channel | schematic | met |
| modulation (mA, VF 1.6/2.2/2.8 V) | at least 5.4 | 5.85 / 5.81 / 5.79 | 5.73 (ss_hot, 2.2 V) | loop | schematic | met |
| headroom_min (V) | at least 0.85 | 1.64 / 1.11 / 0.951 | 0.941 (ff_cold, 2.8 V) | loop | schematic | met |
| headroom_max (V, VF 2.8 V) | at most 1.15 | 0.995 | 1.005 (ff_cold) | loop | schematic | met |
| modulation_mismatch (mA, 8 samples) | at least 5.4 | 5.57 least | | loop | schematic | met |
| headroom_min_mismatch (V) | at least 0.85 | 0.927 least | | loop | schematic | met |
| headroom_max_mismatch (V) | at most 1.15 | 1.035 most | | loop | schematic | met |
| startup_settle (us) | at most 5 | 1.43 | 1.82 (ss_hot) | startup | schematic | met |
| startup_peak (V) | at most 4.5 | 3.77 | 3.78 (ff_cold) | startup | schematic | met |
| loadstep_recover (us, VF 2.8 V) | at most 2 | 1.05 | 1.25 (ss_hot); 0.16 at ff_cold | loadstep | schematic | met at VF 2.8 V; missed below the floor band (pending list, loadstep_below_floor) |
| loadstep_ringing (VF 2.8 V) | at most 0.2 | 0.000001 | 0.0035 (ss_cold); 0.239 below the floor band (ss_cold, VF 1.9 V; floor hand-over note) | loadstep | schematic | met at VF 2.8 V; missed below the floor band (pending list, loadstep_below_floor) |
| stability (deg) | at least 60 | 64.5 | 63.4 (ff_cold) | stability | schematic | met |
| efficiency (%, stretch) | at least 45 | 35.4 | | loop | schematic | missed, gates nothing |
| model_agreement, logic and flow rows | | | | | | pending: not built |

The rows that name the extracted core (modulation, headroom and start-up) are met on the
schematic core only. The project's own rows from the same run: review_vtoi_margin 89.5 degrees
least (tt), review_ripple 43.4 mV pp at tt and 63.8 at ff_cold, review_top_plate 0.288 V least
(ff_cold, VF 1.6 V), review_tail 0.494 V least (ss_cold), review_sense_input 1.837 V least
(ss_hot, VF 2.2 V), review_startup_top_plate 0.000 V least, review_loadstep_anode -9.0 to
-5.6 mV, the load step at the operating anode level 0.91 us at tt and 0.99 us at ss_cold, and
at ff_cold with VF 2.75 and 2.78 V, where the target lies just over the floor-held rail, 0.12
and 0.14 us with a ring ratio of at most 0.002, all met. Below that band the step moves the rail
up onto the floor's level at the higher code, more than 2% over where it was, and at ss_cold
with VF 1.9 to 2.2 V its overshoot gives a ring ratio of 0.203 to 0.239 (loadstep bench from
1.8 to 6 us, schematic, 2026-12-22; pending list, loadstep_below_floor; floor hand-over note).

The core configuration in the same CI run ended SIGNOFF OPEN: zero DRC errors in the kit's
KLayout deck and in Magic's rules, an LVS match and the project's extraction accepted for
salto_pump, salto_feedback and salto_core, both planted layout and circuit faults caught, and
the V-to-I margin of the extracted salto_feedback met (feedback_vtoi_margin). Four rail rows
miss their 2 ohm (extracted): 3.31 ohm on VDDP, 3.28 on VSS, 2.74 on VDDOD and 2.90 on VC, with
T1, T2, B1 and B2 met. salto_core covers 1.268 mm2 against 0.6 mm2 (salto_pump 0.882 mm2,
salto_feedback 0.088 mm2). With the rails' resistance in the extraction the pump does not
regulate at its target (rail-resistance note), so the channel's benches keep the schematic
core. The layout is `doc/plots/core_layout.png`, made by `make plots` from the script's GDS. The
eye at the VCSEL junction in `doc/plots/eye_tt_1g.png` is from the first cut's channel run at tt
(schematic, 2026-12-20). The design review and its results are in `doc/design_review.rst`, and
the design failures met on the way in `doc/notes/`.

## Drawn core

`layout/salto_core.tcl` draws the core with the kit's device generators in Magic, from the
shared drawing procedures in `layout/devices.tcl` and one script per cell.

salto_pump is one row of devices under a band of metal4 lanes, with its MIM arrays in nine rows
over the band and their plates dropping to the lanes. The two halves are mirror images about an
axis through the clock, run logic, hold latch and series device, each flying capacitor over its
own switches and drivers, and the ports leave that axis on metal5 at the bottom edge, each rail
twice in mirror order. The rails run on 14 um metal4 lanes under metal5 straps (compact-pump
note).

salto_feedback stands in two rows about one band of metal4 tracks, the resistors and capacitor
arrays below and the transistors above, inside a substrate ring on VSS. The dividers, R1 and R2
are one array of equal res_high_po units, interleaved, with a dummy at each end, and the OTA's
input pair is split a b b a. fa and fb run on either side of the VSS track and VG away from both
(feedback-floorplan note).

In salto_core the feedback stands below the pump, beside the pump's port straps. Each route runs
level on metal4 from the feedback's track to the column under the pump's strap of its net and
up that column on metal5: VG, FLI, VDDOD (a line of its own from the pump's port to the divider),
VREF and the supplies. salto_core's ports are labelled in the top cell (core-routes note).

`layout/extract.tcl` extracts each cell from its GDS with wiring capacitance and merges parallel
fingers and units into instances with m. For salto_pump it adds the wiring resistance of the
pump's high-current nets, reduced by `layout/reduce.py` to one node per merged device, and
`layout/rails.py` prints the worst port-to-device resistance of each rail (rail-resistance
note). salto_core is extracted with capacitance only; the routes' resistance is a hand figure
(core-routes note) and no bench simulates it (pending list, core_extracted_benches).

## Running it

The project needs these tools on the machine: ngspice 45, xschem, Magic, Netgen, KLayout, Yosys,
Icarus Verilog, the sky130A PDK under `$PDK_ROOT`, Python 3 with numpy, matplotlib and pytest,
and `signoff`, the sign-off command that judges every row of the specification. Only a run whose last line is SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item is listed in `signoff/pending`.

    make sim     # whole channel at the typical corner, eye plot in build/plots/eye_tt.png
    make layout  # draw the core, extract it, and write the LVS netlists in build/layout
    make plots   # the core's layout plot in doc/plots, from the drawn GDS
    make test    # pytest, then signoff run on each configuration in signoff/, side by side
    make review  # the recorded review runs outside CI (benches/review)
    make crossings  # block benches at the crossings of the ranges, outside CI

`.ci/run` installs what the image lacks, runs `make test` with an empty HOME and prints
`signoff/pending`.

## Repository

| Path | Contents |
|---|---|
| xschem/ | leaf cells: salto_la, salto_coupler, salto_driver, salto_bias, salto_pump, salto_feedback |
| spice/ | salto_core (pump and feedback) and salto_channel, the levels above the leaf cells |
| rtl/, flow/ | salto_ctrl in SystemVerilog, its synthesis script and SPICE writer |
| benches/ | ngspice decks, the bench VCSEL, stimuli, post scripts and block benches |
| layout/ | salto_core.tcl, the Magic script that draws salto_pump, salto_feedback and salto_core; extract.tcl, reduce.py, flatten.py and compose.py, the project's extraction; rails.py, the rail resistance figures; plot.py |
| signoff/ | salto.toml (the channel, kind models), core.toml (the drawn core, kind analog), the copy of the locked limits and the pending list |
| tests/ | tests of the measurements, cases/ for own inputs, faults/ for planted bugs |
| doc/ | design review, design notes, plots |
