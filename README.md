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
 CLK, EN --> salto_ctrl --> CLKP, LOOP_ON --> salto_pump <-- VG <-- salto_feedback
                                              (doubler)            (OTA, dividers, I1)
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

Every figure below is from the schematic (no layout is drawn yet), from `signoff sim` runs of
the named bench on 2026-12-20. The typical corner is tt, 27 C, VDD 1.8 V, VDDP 3.3 V; the worst
value is over tt, ss_cold, ss_hot and ff_cold where those runs gave one. `signoff/pending` holds
every row that is not met yet, with its reason.

| Row | Limit | tt | Worst where measured | Bench | Status |
|---|---|---|---|---|---|
| function_tt (mA, VF 2.8 V, 1 Gb/s) | at least 5.4 | 5.80 | | channel | met |
| function (mA) | at least 5.4 | 5.80 | 5.73 (ss_hot) | channel | met |
| eye_dj (ps, 1 Gb/s) | at most 100 | 10.7 | 17.5 (ss_cold) | channel | met |
| eye_height (% of modulation) | at least 70 | 98.8 | 98.3 (ss_cold) | channel | met |
| power (mW, Itot 8 mA, VF 2.8 V) | at most 180 | 109.7 | | channel | met |
| eye_dj_1g25 (ps, stretch) | at most 100 | 11.3 | 18.9 (ss_cold) | channel | met |
| eye_height_1g25 (%, stretch) | at least 70 | 97.5 | 96.9 (ff_cold) | channel | met |
| modulation (mA, VF 1.6/2.2/2.8 V) | at least 5.4 | 5.84 / 5.81 / 5.79 | 5.69 (ss_hot, 2.8 V) | loop | pending: three windows refused at ss_hot and ff_cold |
| headroom_min (V) | at least 0.85 | 1.73 / 1.15 / 0.96 | 0.824 (ss_hot, 2.8 V) | loop | pending |
| headroom_max (V, VF 2.8 V) | at most 1.15 | 0.992 | 0.992 (tt) | loop | pending: ff_cold window refused |
| modulation_mismatch (mA, 8 samples) | at least 5.4 | 5.56 least | | loop | met |
| headroom_min_mismatch (V) | at least 0.85 | 0.921 least | | loop | met |
| headroom_max_mismatch (V) | at most 1.15 | 1.037 most | | loop | met |
| startup_settle (us) | at most 5 | 1.79 | 1.90 (ss_cold) | startup | pending: ff_cold not settled in 8 us |
| startup_peak (V) | at most 4.5 | 3.77 | 3.77 (tt) | startup | pending: ff_cold not settled |
| loadstep_recover (us) | at most 2 | 1.45 | 1.45 (tt) | loadstep | pending: ff_cold not settled before the step |
| loadstep_ringing | at most 0.2 | 0.003 | 0.003 (tt) | loadstep | pending: as above |
| stability (deg) | at least 60 | 89.9 | 89.9 (tt) | stability | met |
| efficiency (%, stretch) | at least 45 | 37.2 | | loop | missed, gates nothing |
| model_agreement, logic and flow rows | | | | | pending: not built |

A whole `signoff run signoff/salto.toml` in a fresh clone gave the same figures and ended in
SIGNOFF OPEN. The eye at the VCSEL junction from the 1 Gb/s channel run at tt (schematic) is in
`doc/plots/eye_tt_1g.png`. The design review and its results are in `doc/design_review.rst`, and
the design failures met on the way in `doc/notes/`.

## Running it

The project needs these tools on the machine: ngspice 45, xschem, Yosys, the sky130A PDK under
`$PDK_ROOT`, Python 3 with numpy, matplotlib and pytest, and `signoff`, the sign-off command that
judges every row of the specification. Only a run whose last line is SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item is listed in `signoff/pending`.

    make sim     # whole channel at the typical corner, eye plot in build/plots/eye_tt.png
    make test    # pytest, then signoff run on each configuration in signoff/

`.ci/run` installs what the image lacks, runs `make test` with an empty HOME and prints
`signoff/pending`.

## Repository

| Path | Contents |
|---|---|
| xschem/ | leaf cells: salto_la, salto_coupler, salto_driver, salto_bias, salto_pump, salto_feedback |
| spice/ | salto_core (pump and feedback) and salto_channel, the levels above the leaf cells |
| rtl/, flow/ | salto_ctrl in SystemVerilog, its synthesis script and SPICE writer |
| benches/ | ngspice decks, the bench VCSEL, stimuli, post scripts and block benches |
| signoff/ | the sign-off configuration, the copy of the locked limits and the pending list |
| tests/ | tests of the measurements, cases/ for own inputs, faults/ for planted bugs |
| doc/ | design review, design notes |
