# salto_ctrl: lock-up state of the release counter

## Symptom

The first salto_ctrl counted the 15 pump clock edges before LOOP_ON with a 4-bit maximal LFSR,
reset to 1110 by EN. Its only reset is EN, so on a board that straps EN high the flops power up
in any state. The all-zero state maps to itself in an XOR-feedback LFSR, so from 0000 LOOP_ON
never rises and VDDOD stays on the VC floor.

## Fix

The release counter is a 4-stage ripple counter of the kit's sky130_fd_sc_hd__dfrbp_1. Each
stage feeds its own Q_N back to D and clocks the next stage from Q_N, so it toggles on the
falling edge of the stage before. A binary counter has no state outside its cycle, so every
power-up state reaches the wrap from 15 to 0. The wrap clocks the loop_on flop (D tied to EN),
whose Q_N closes the counter's clock gate. From reset (0000) LOOP_ON rises on the 16th CLKP edge
after the pump starts. The block is nine cells (five dfrbp_1, two dfrtp_1, two dlclkp_1) against
twelve before, and 256 transistors against 271.

The counter stages are clocked by their neighbours, so static timing needs a generated clock on
each Q_N pin. The ripple through four stages takes about 1.5 ns, well inside the 5 ns high
phase of CLKP, so the counter gate is closed before the next low phase.

## Check

`tests/test_ctrl.py` runs `tests/ctrl/power_up.sv` in Icarus: every combination of the seven
flops and two clock-gate latches (512 states), each with the clock starting low and high, EN
high from the start. It counts CLKP rising edges until LOOP_ON is high and fails a case above 16
edges, a counter clock edge after the release, or LOOP_ON falling again. Two further cases pulse
EN low and require the release on exactly the 16th edge. The kit's Verilog models keep their
state inside UDPs that a test cannot preset, so the test uses behavioural stand-ins for
dfrbp_1 and dlclkp_1 (`tests/ctrl/kit_cells.sv`) whose stored bit is a parameter. All 1026 cases
pass. The transistor-level start with VDDP up before VDD and EN strapped high is the review run
in `doc/notes/benches-review-runs.md`.
