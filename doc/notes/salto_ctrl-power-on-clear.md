# salto_ctrl: LOOP_ON set at power-up

## Symptom

With VDDP up 1 µs before VDD and EN strapped high, LOOP_ON rose at 1.17 µs as VDD came up, two
pump clock edges after the pump started instead of sixteen (review sequence deck, tt,
schematic). The loop was released before VDDOD rested on the VC floor, against the order of
the SALTO architecture (pump first, loop 16 CLKP edges later).

## Cause

EN was the only reset of the flops. With EN strapped to VDD, the reset rises with the supply
and never asserts, so every flop and clock-gate latch keeps the state it powers up in. The
ripple counter leaves every state (see the lock-up note), but a loop flop that powers up set
releases the loop at once.

## Fix

A power-on clear, `salto_por` (`xschem/salto_por.sch`), holds the logic in reset until VDD has
settled. salto_ctrl instantiates it and resets every flop with EN AND POR_N, so the ports of
salto_ctrl are unchanged. Yosys reads the cell as a black box (`flow/blackboxes.v`), and
`flow/ctrl_spice.py` instantiates it by its xschem port list without copying its devices, since
the sign-off reads `build/xschem/salto_por.spice` as a cell of its own.

| Device | Type | W/L (µm) | Nets (d g s b) |
|---|---|---|---|
| MPR | pfet_01v8 | 0.42/8 | rc VSS VDD VDD |
| CPR | cap_mim_m3_1 | 12 x 12 | rc VSS |
| MP1 | pfet_01v8 | 1/1 | rcb rc VDD VDD |
| MN1 | nfet_01v8 | 0.42/1 | rcb rc VSS VSS |
| MPF | pfet_01v8 | 0.42/0.15 | rc rcb VDD VDD |
| MP2 | pfet_01v8 | 1/0.15 | POR_N rcb VDD VDD |
| MN2 | nfet_01v8 | 0.5/0.15 | POR_N rcb VSS VSS |

MPR charges the 0.3 pF of CPR from VDD. When rc passes the slow inverter's threshold, MPF pulls
rc to VDD, so the crossing is clean and rc then rests on VDD. No device conducts once VDD is
up. With VDD ramped from 0 in 0.1 µs, POR_N rises 0.14, 0.09 and 0.22 µs after VDD reaches its
level at tt, ff_cold and ss_cold, and VDD then draws about 10 pA from the cell (scratch runs of
the cell alone, schematic, 2026-12-21). MPR's drain diode empties rc into VDD when VDD falls, so
the clear is armed again for the next power-up. The operating point of a deck with VDD present has rc on VDD, so the settled and
start-up decks begin with the clear released.

The latch names that `benches/settled.inc` sets (xen_meta, xen_sync, xloop_on, xcount_0 to
xcount_3) are unchanged, since the cells are named after the nets they drive.

## Check

`tests/test_ctrl.py` now runs 2050 cases in Icarus, with a behavioural stand-in for salto_por
(`tests/ctrl/salto_por.sv`). The 1024 cases without a clear still pass from every flop and
latch state. In 1024 more, every state starts with a 37 ns clear, with the clock starting low
and high, and each must release LOOP_ON on exactly the 16th CLKP edge. The two EN pulses still
release on the 16th edge.

On transistors (review sequence deck, tt, schematic, 2026-12-21) VDD reaches 1.8 V at 1.2 µs,
the clear lets the synchroniser start the pump clock at about 1.36 µs, and LOOP_ON rises at
1.517 µs after 16 CLKP edges (release_edges 16).
