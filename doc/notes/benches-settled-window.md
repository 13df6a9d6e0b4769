# Benches: window refused after 2 us of idle data

## Symptom

The first loop run at tt (VF 2.8 V, schematic) was refused by its own window check: the 10 ns
average of VDDOD moved 5.4 mV in the 0.2 us before the window, which opened 0.5 us after the data
started and 2.5 us after the start. The channel runs at 1 and 1.25 Gb/s were refused the same way
(8.4 and 6.0 mV).

## Cause

Every bench starts with EN low, so salto_ctrl's flip-flops are reset and the operating point is
unique. EN then rises at 5 ns. Until LOOP_ON, 15 CLKP edges later, VG is held at VDDP and VDDOD
falls to the VC floor. The driver had been off through the operating point, so the anode started
near 1 V and dragged the sense filter down with it. The loop only released VG after 0.8 us and
reached its level after 1.6 us, and the sense filter (0.32 us) was still closing the last 10 mV at
2 us. The data then shifts the average anode by about 20 mV, which the filter follows with the
same time constant.

## Fix

The sense filter node is pre-charged by .ic to its settled level, and the decks wait 2.5 us with
idle data. The window opens 1 us after the data starts, not 0.5 us, so that the sense filter has
followed the shift of the average anode voltage (three time constants), and the loop and channel
windows are taken at 3.5 us. The load step is applied at 3 us. With these changes every window
at tt was accepted; at ff_cold (VF 2.2 and 2.8 V) and ss_hot (VF 2.2 V) the loop is still moving
at 3.5 us and the windows are refused, which is listed with the rows.

The benches have since been changed to start settled instead of waiting with idle data, which
the settled-start note describes. The sense-filter pre-charge and the window check above are
kept.

## The check before a load step

The clock average centred on a time covers half a clock period after it, so the last average
before the load step's window took in the first 5 ns of the step. With a trial compensation the
load-step window at tt read 5.5 mV where the rail had moved 2.6 mV before the step (stability
bench runs, schematic, 2026-12-21). The check now ends its span half a period before the
window, so nothing at or after the window's start counts. Its tests hold a 50 mV step at the
window's start (accepted) and 20 ns before it (refused), in both signs.
