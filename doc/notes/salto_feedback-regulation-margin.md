# salto_feedback: phase margin of the regulation loop

## Measurement

The regulation loop runs from the OTA through VG, the series device, VC, the doubler, VDDOD and
the divider back to the OTA's fa input. The pump is switched, so the loop is measured in a
transient run. The stability bench breaks it at the only gate on fa (the OTA's MINF) with four
tones in series (5/3, 10/3, 5 and 20/3 MHz, 18, 10, 6 and 6 mV), and forms L = -v(fa)/v(fa_gate)
at each tone. Each side is first averaged over one clock period, which takes out the pump's
ripple, and then fitted by least squares with an offset, a slope and the four tones over a
0.6 µs window that holds whole periods of each. The crossover and the phase there come from the
quadratic in log f through the tone nearest unity and its two neighbours, which reads synthetic
loops of this shape within 0.3° where straight lines between the tones lose 0.4 to 0.7°. Two consecutive windows are measured, from 1.2 and
1.8 µs, and the bench refuses the run when the clock-averaged VDDOD or VG moves more than
0.5 mV/µs between them, when their margins differ by more than 1°, or when |L| rises from one
tone to the next; otherwise it reports the lesser margin. Each run starts settled (VDDOD, VC,
VG, the OTA's first stage, the sense filter and the anode by .ic, salto_ctrl's flops held after
release with the clock low). The bench VCSEL carries 2 mA with the data held at zero, and its
vf is set 0.18 V above VF so that the anode sits at 2.78 V, where the mean anode lies with data
at VF 2.8 V. The sections up to "ff_cold at 8.5 mA after the anti-windup clamp" used the
earlier method: tones at 1, 2, 4 and 8 MHz of 3 mV, one Fourier coefficient over 1 µs from
0.8 µs, linear interpolation between tones, and the anode 0.2 V below VF.

## Symptom

With the first cut (CC 1.28 pF, RZ 100 kohm, RDEG 46 kohm, no capacitor on fa) the light load was
short of the 60° row, on the schematic, from stability runs of 2026-12-20:

| Corner | Load | Crossover | Margin |
|---|---|---|---|
| tt | 2.5 mA | 2.89 MHz | 57.7° |
| tt | 8.5 mA | 2.70 MHz | 83.8° |
| ss_cold | 2.5 mA | 2.65 MHz | 56.4° |
| ss_hot | 2.5 mA | 2.04 MHz | 55.1° |

## Cause

At light load the plant from VG to VDDOD is an integrator on CVC + CL, so with the OTA's own
integrator the loop is a double integrator whose phase comes back only through the nulling zero
RZ·CC at 1.24 MHz. Against that ideal shape the tones show an extra lag of about 3.5° per MHz
(4.6° at 2 MHz, 11.5° at 4 MHz, 29° at 8 MHz at tt), which fits the pump's transfer delay and
its half-period hold (about 5 ns together) and the Rout pole near 55 MHz. With the zero a factor
of 2.3 below crossover the loop is left with about 58°.

## Fix

CC is doubled to 2.57 pF, which puts the zero at 0.62 MHz and adds about 10° at crossover
without moving it much. The doubled CC lowered the crossover by about 10%, so the degeneration
resistor RDEG goes from 46 to 43 kohm, which brings the light-load crossover at ss_hot back above
2 MHz (46 kohm gave 1.95 MHz there, 40 kohm gave 2.84 MHz and only 61.9° at tt). The bottom-plate
estimate on VG doubles with CC to 80 fF. CFA, 80 fF from fa to VSS, filters the pump ripple on the
divider tap with a pole near 58 MHz and costs about 2.5° at crossover.

## Result

From `signoff sim signoff/salto.toml stability` at each corner, schematic, 2026-12-20, with VF
2.8 V and the data held at zero:

| Corner | V-to-I loop | 2.5 mA: crossover, margin | 8.5 mA: crossover, margin | pm_deg |
|---|---|---|---|---|
| tt | 89.9° at 5.37 MHz | 2.71 MHz, 64.5° | 2.62 MHz, 91.9° | 64.5 |
| ss_cold | 95.6° at 5.52 MHz | 2.51 MHz, 64.9° | 3.08 MHz, 62.7° | 62.7 |
| ss_hot | 90.1° at 4.05 MHz | 2.09 MHz, 67.0° | 2.28 MHz, 65.2° | 65.2 |
| ff_cold | 90.3° at 7.52 MHz (a run with RDEG 40 kohm) | not measured | not measured | none, the run fails |

Within one run, moving the fit window from 0.6 to 0.8 us changes a margin by about 1°. Between
runs of slightly different circuits the 4 MHz tone moved by up to 10°, so a margin within 3° of
the row is not read as met with confidence. The four corners took 14.9 CPU minutes of ngspice,
3.3 to 4.2 minutes a corner.

At ff_cold (VDDP 3.6 V) VC sits at the floor follower's level at both loads (0.30 V at 2.5 mA,
0.61 V at 8.5 mA) and VG stands near 2.3 to 2.6 V and still climbs through the window. The
follower then carries part of VC's current, the series device's control of VC is weak, and the
tones give |L| that rises between tones (0.68 at 1 MHz to 0.97 at 2 MHz at 2.5 mA, 0.39 at
2 MHz to 1.5 at 4 MHz at 8.5 mA). The bench refuses these, so the row is not measured at ff_cold
until the pump's floor leaves room under the regulated VC at VDDP 3.6 V.

## Cost: VG slew

The larger CC halves VG's large-signal rate. A scratch run of the feedback cell with the pump as
VG's load, VDDOD stepped by 1.2 V each way and VG timed between 0.8 and 1.6 V (its range between
the two loads), gave:

| Corner | First cut, rising / falling | Now, rising / falling |
|---|---|---|
| tt | 10.4 / 10.2 V/us | 5.5 / 5.3 V/us |
| ss_hot | 6.2 / 7.1 V/us | 3.3 V/us rising, falling not read |
| ss_cold | 7.4 / 7.8 V/us | 4.0 V/us rising, falling not read |
| ff_cold | not run | 7.5 / 7.3 V/us |

So the 5 V/us target now holds at tt and ff_cold but not at ss_hot and ss_cold, where the rate
scales with 1/CC. A clamp across RZ and an output stage twice as wide (M2 and MS2 at 8 units)
were tried in scratch copies and changed the rising rate by less than 5%, so the first stage's
current into CC sets it. Raising that current without moving the zero or the crossover is the
open step; it trades against the 3 to 5° of margin that this change bought at ss.

## Cost: load-step recovery

The load-step bench steps ITOT and IMOD together, and the anode dips at the step, so the sense
filter (fb) falls by 0.3 V and the OTA winds VG up towards VDDP before it comes back. On the way
back the OTA works in its linear range, where VG moves at gm1 times the error over CC, so the
doubled CC halves that rate (scratch copies of the tt run, first cut against now: VG 3.05 to
1.12 V in 1.2 us against 2.86 to 1.31 V). From `signoff sim signoff/salto.toml loadstep`,
schematic, 2026-12-20:

| Corner | First cut (README) | Now |
|---|---|---|
| tt | 1.45 us | end window refused: VDDOD moved 9.2 mV in the last 0.2 us; 2% reached after 1.79 us |
| ss_cold | 1.17 us | window before the step refused: VDDOD moved 5.2 mV in 0.2 us |
| ss_hot | 1.17 us | 1.51 us, ringing 0.004 |

The ss_cold run starts from EN low, so its 3 us before the step include the start-up, which the
lower low-frequency gain also slows.

A Miller capacitor of 1.5 times the first cut (1.93 pF, zero at 0.83 MHz) was tried as a middle
way. It gave 1.61 us of recovery at tt with the window accepted, but the margin fell to 61.9° at
tt, 60.4° at ss_cold and 56.7° at ss_hot (2.5 mA, 2.08 MHz), so the row failed again. In this
topology the margin needs the zero low while the recovery from wind-up needs the low-frequency
gain that the same zero sets, and the two locked rows cannot both be met by CC alone. Keeping VG
from winding up to VDDP on a sense transient, or taking lag out of the pump's side of the loop,
are the next steps. The load-step rows at tt and ss_cold go from met to not measured with this
change.

## Static error

A scratch estimate of the static ΔV error holds the feedback cell's loop closed in DC through a
stand-in for the pump (VDDOD = 3.6 V + 5·(1.0 V - VG)) with the sense input at 2.6 V, and draws
the kit's mismatch with 60 seeds at tt. ΔV came out 1.0011 V mean with 18.0 mV sigma for the
first cut and 1.0027 V mean with 18.5 mV sigma now, so 3 sigma is 54 and 56 mV against the
50 mV budget. The change does not move it, and the budget was already exceeded by the first cut
on this estimate. The mismatch rows of the loop bench were not rerun.

A second scratch deck splits the error by block (schematic, tt, 2026-12-21). It closes the
feedback cell through the same stand-in, draws the kit's mismatch with seeds 1 to 60, and reads
the OTA's offset as fa minus fb (times 13/11, the divider's gain to VDDOD) and the V-to-I
amplifier's as vifb minus VREF (1:1); what is left is the resistors. Each group was then run
again with its devices at twice W and twice L, which keeps the bias and halves the group's
sigma, so the variance lost is three quarters of the group's own.

| Source | sigma in ΔV |
|---|---|
| OTA loads MLD, MLO (4/2 µm) | 9.8 mV |
| V-to-I input pair M_VIFB, M_VIREF (2/2 µm) | 9.8 mV |
| V-to-I loads MVIL1, MVIL2 (2/2 µm) | 9.1 mV |
| OTA tails MTA, MTB (10/2 µm) | 7.9 mV |
| OTA input pair MINS, MINF (10/1 µm) | 4.0 mV |
| R1/R2 and the two dividers | 2.8 mV |
| V-to-I output stage and bias | 1.3 mV |
| all together | 20.6 mV (mean 0.9962 V), 3 sigma 62 mV |

This deck gives 62 mV where the first estimate gave 56 mV; the two differ in their seeds and
stand-in details, and both miss the budget. The input pair is not the problem: RDEG and the split
tails take the pair's gain down to about 2/RDEG, so the loads' and tails' current mismatch, which
flows through RDEG, outweighs the pair's own threshold mismatch. In the V-to-I amplifier the
pair and its mirror are small (4 µm² each) and its offset goes straight into ΔV.

One change was tried in a scratch copy of the cell only: the OTA's loads and tails and the V-to-I
amplifier's pair and loads at twice W and twice L (MLD, MLO 8/4 µm; MTA, MTB 20/4 µm; M_VIFB,
M_VIREF 4/4 µm; MVIL1, MVIL2 4/4 µm). The same 60 seeds give 11.75 mV sigma, mean 0.9977 V,
3 sigma 35.3 mV, within the 50 mV budget; without mismatch ΔV is 0.99956 V against 0.99986 V
before. The change quadruples the gate capacitance on o1d, o1, sa, sb, vid and vis, so the OTA's
mirror pole and the V-to-I loop's margin move; the stability and load-step benches were not run
with it, and the cell's schematic is not changed.

## Taken back

With the pump of the VREF-based ceiling (120 pF flying capacitors, wider switches) and the
settled benches, the doubled CC left VDDOD moving 5.5 to 8.9 mV in the 0.2 us before the windows
at tt in the loop, channel and load-step benches of a whole sign-off run (schematic,
2026-12-21), so those rows went unmeasured. CC, CCB and RDEG went back to the first cut
(1.28 pF, 40 fF, 46 kohm); CFA stays. The stability bench then gives, on the same pump:

| Corner | pm_deg (least of 2.5 and 8.5 mA and the V-to-I loop) |
|---|---|
| tt | 47.6° (51.5° at 2.5 mA, 47.6° at 8.5 mA) |
| ss_cold | 49.9° |
| ss_hot | 55.7° |
| ff_cold | 58.1° |

from `signoff run signoff/salto.toml`, schematic, 2026-12-21. The larger flying capacitors and
switches cost margin at full load, where the first-cut pump gave 83.8° at tt. The stability row
stays listed, and the trade between the zero and the recovery from wind-up is still open.

## Attempts at the tight tolerance

Once the rail's wander was traced to the simulator (wander note), the stability bench was run
again at reltol 5e-4 on the present pump and compensation, and three changes were tried on it.
All figures are from `signoff sim signoff/salto.toml stability` (schematic, 2026-12-21); pm_deg
is the least of the two loads and the V-to-I loop.

| Attempt | tt | ss_cold | ss_hot | ff_cold | Other effect |
|---|---|---|---|---|---|
| present: CC 1.28 pF, RZ 100 kohm | 52.4° (2.5 mA), 55.3° (8.5 mA) | 55.8° | 53.5° | 53.1° | none |
| 1. CC doubled, RDEG 43 kohm | 61.9° | not run | refused, \|L\| rises from 1 to 2 MHz | not run | load step at tt: VDDOD falls 0.56 V and the window before the step is refused (9.4 mV) |
| 2. RZ 140 kohm | 56.4° (crossover 3.7 and 4.7 MHz) | not run | refused, as above | not run | none seen |
| 3. CC 1.93 pF, RZ 115 kohm | 61.1° | not run | refused, as above | not run | load step at tt: window before the step refused (6.2 mV) |

The tone phases show why. At tt the loop's phase reaches its best, about -124°, between 2 and
4 MHz, and falls to -142° at 8 MHz: against the ideal double integrator with its zero, the plant
adds 1.6° at 1 MHz, 7.7° at 2 MHz, 18° at 4 MHz and 43° at 8 MHz, which fits the Rout·CL pole
near 5.6 MHz (63 ohm, 450 pF) with the pump's half-period hold. A lower zero buys the phase back
but lowers the loop's gain below crossover, so the recovery from a load step and the settling
from the forced start slow down (attempts 1 and 3). A larger RZ raises the crossover with it
(attempt 2), into the plant's lag. At ss_hot and 8.5 mA the OTA holds VG at 0.47 V, where its
NMOS output device leaves saturation, so the loop gain at 1 MHz is only 1.2 to 2.3 and any
slower compensation leaves the tones unsettled. Meeting 60° at every corner therefore needs a
faster plant (less CL or less output resistance, both bounded by the ripple row) or a series
device wide enough that VG stays off the rail at ss_hot, and not the Miller network alone. The
row stays listed. With the level shifter's latch PMOS at 6 µm and the pump's VDD-absent
devices, the final circuit gives 51.2° at tt (2.5 mA, 2.81 MHz), 55.6° at ss_cold, 52.7° at
ss_hot and 53.4° at ff_cold (stability bench, schematic, 2026-12-21).

## With the core extracted

The channel's benches now simulate salto_pump and salto_feedback from their extractions. The
first drawing gave 40.1° at tt, and the feedback's track order and CFA were mended in the
layout (feedback input-coupling note), which brought it to 46.7° at tt (2.5 mA, 2.77 MHz) and
52.0° at ss_cold (stability bench, both cells extracted, 2026-12-21). The ss_hot tones were
refused until the settled decks started the pump's lost-clock detector running (settled-start
note), after which a scratch copy of the ss_hot run gave 48.8° at 2.5 mA and 49.4° at 8.5 mA.

A fourth attempt followed the analysis above and widened the series device MSER from 200 to
300 µm, so that VG stays further from its rail at ss_hot. On scratch copies of the extracted
stability runs it lowered the tt margin from 46.7° to 45.0°, because the plant's gain rose and
the crossover moved from 2.8 to 3.2 MHz, and the ss_hot tones at 8.5 mA were still refused
(|L| 1.78 at 1 MHz, 1.99 at 2 MHz, before the detector's start was mended). With CC 1.93 pF and
RZ 115 kohm added (attempt 3 on the extracted core), tt gave 51.3° with MSER at 200 µm and 51.6°
with 300 µm, while |L| no longer fell from 1 to 2 MHz (2.1 and 1.9), a sign that the slower loop
had not settled before the fit window. None of them was kept. The row stays listed with the
extracted figures of the sign-off run.

## ff_cold at 8.5 mA after the anti-windup clamp

With MWIND in place, the loop at ff_cold and 8.5 mA no longer rests with VG wound up at 2.31 V
on the floor follower. It regulates at VG 1.41 V and VC 0.62 V, where the series device and the
floor follower share the load, and the stability bench's tones there are refused (|L| 2.13 at
1 MHz, 2.23 at 2 MHz, clean-clone run of commit 8adcd59, schematic core). Giving the deck's
settled start those levels (benches/stability.py) left the tones as they were, so the refusal
comes from the handover itself and not from the start. The row stays listed with the other
corners' figures: 53.8° at tt, 58.0° at ss_cold and 54.1° at ss_hot.

## The nulling zero at a quarter of the crossover

The design review of the drawn core (finding U4) put the margin's shortfall on the nulling
zero. At 1.24 MHz (RZ 99 kohm, CC 1.28 pF) it gives 65 to 67° of lead at a 2.6 to 2.9 MHz
crossover, and the pump's transfer delay, hold and output pole take about 12° of that at tt.
Above the zero the compensation's gain is Gm1·RZ, which CC does not set, so a larger CC lowers
the zero and leaves the crossover nearly where it was: doubling CC moves the zero to 0.62 MHz and
the lead at 2.8 MHz from 66° to 77°. The cost is the closed loop's slow pole, which sits near
the zero, and VG's slew, which the first stage's current into CC sets.

With the bench of the "Measurement" section (line fit, two windows, operating anode) the
present circuit gave 52.7° at tt and 2.5 mA (2.77 MHz) and 55.1° at ff_cold, and its tones at
ff_cold are no longer refused at the operating anode: the anode at 2.78 V puts VC at 0.57 V at
2.5 mA and 0.80 V at 8.5 mA, above the floor's handover (stability bench, schematic,
2026-12-21; those runs were refused by the drift check, which then read the slope within each
window, and their margins are read from the same waveforms with a cubic through the tones).

| Attempt (schematic, stability bench, 2026-12-21) | tt | ss_cold | ss_hot | ff_cold | Other effect |
|---|---|---|---|---|---|
| 5. CC doubled (MF 2), MTA and MTB doubled (20 µA a side) for the slew, MS2 8 units, CCB 0.08 pF | 67.9° (2.5 mA), 70.7° (8.5 mA) | 68.3 to 77.2°, refused: the start drifted | \|L\| 0.71 at 1.67 MHz, no crossover | 8.5 mA: 67.2 to 68.1°; 2.5 mA refused: the start drifted | M2 carries 80 µA through the same width, o1 falls 0.25 to 0.28 V, and at ss_hot MINF's drain falls below its source, so the first stage loses its gain |
| 6. as 5, with MLD and MLO 8 µm wide and M2 8 units | 67.9° and 70.3 to 71.6° | 67.8 to 69.2° and 72.9 to 73.3° | 68.8 to 69.4° and 75.5 to 76.0° | 67.4° and 67.9 to 68.6° | o1 back at its earlier level; load step below |
| 7. as 6, with CC 1.5 times the first cut (1.93 pF) and CCB 0.06 pF | 64.1° and 67.8° | 66.6° and 70.7° | 64.5° and 70.6° | 63.6°, 8.5 mA refused (Result) | load step met at every corner (Result) |

Attempt 6's figures are from windows at 0.9 and 1.5 µs; at ff_cold the bench accepted both
windows (pm_deg 67.36), and at the other corners one load was refused by a check: at tt the
8.5 mA windows differed by 1.3°, at ss_cold the 2.5 mA windows by 1.5° and VG drifted
-1.27 mV/µs at 8.5 mA, and at ss_hot VDDOD drifted +0.79 mV/µs at 8.5 mA. The drift is the tail
of the start, which the lower zero slows: the rail dips 2 to 3 mV in the first 0.1 µs and comes
back with a time constant of about 0.3 µs (at ss_hot 0.4 µs), close to RZ·CC. The V-to-I loop
is not touched (89.5° at tt, 89.8° at ff_cold).

The load step shows the cost. From `signoff sim signoff/salto.toml loadstep` with attempt 6
(schematic, 2026-12-21, VF 2.8 V), read with the post script's own functions where a window
check refused the run:

| Corner | VDDOD least | recover_us | ring_ratio | Window before the step | End window |
|---|---|---|---|---|---|
| tt | 3.00 V | 0.92 | 0.0003 | refused, 5.5 mV (2.6 mV up to 5 ns before the step) | 0.9 mV |
| ss_cold | 2.69 V | 1.04 | 0.003 | 4.1 mV | 2.2 mV |
| ss_hot | 2.82 V | 1.29 | 0.003 | refused, 8.2 mV | 2.7 mV |
| ff_cold | 3.46 V | 1.93 | 0.109 | 4.5 mV | refused, 16.6 mV |

The load-step deck's settled start takes its VC and VG from expressions tuned to the earlier
loop, and with the zero at 0.62 MHz its tail has not died out 1 µs after the start at tt and
ss_hot. At ff_cold the OTA winds VG up at the step as the load-step note describes, and the
slower linear recovery through the doubled CC leaves the rail still moving at the end.

Attempt 7 takes CC halfway back, to 1.5 times the first cut (one 30 by 32.1 µm MIM, 1.93 pF,
zero at 0.83 MHz), and keeps attempt 6's currents, so the first stage now charges CC 1.33 times
as fast as in the first cut. The slow pole moves up with the zero, the start's tail dies out
before the windows, and the load step recovers within its row at every corner. The margin is
read from a quadratic through three tones: on attempt 6's and 7's waveforms the cubic through
all four gave window-to-window scatter of 0.4 to 0.6° and failed the 1° agreement on runs that
were settled, while quadratics gave 0.2 to 0.3°.

## Result

salto_feedback's devices after attempt 7 (schematic; the layout has to follow):

| Device | Before | Now | Reason |
|---|---|---|---|
| CC (cap_mim_m3_1) | W 30, L 21.4, MF 1 (1.28 pF) | W 30, L 32.1, MF 1 (1.93 pF) | zero RZ·CC at 0.83 MHz, a third of the crossover |
| CCB (bottom-plate estimate) | 0.04 pF | 0.06 pF | 3% of CC |
| MTA, MTB (nfet_g5v0d10v5, L 2, W 10, nf 1) | mult 1 (10 µA) | mult 2 (20 µA) | the first stage's current into CC sets VG's slew |
| MLD, MLO (pfet_g5v0d10v5, L 2, nf 1, mult 1) | W 4 | W 8 | o1 stays at its level at twice the current, which keeps MINF in saturation at ss_hot |
| M2 (pfet_g5v0d10v5, L 2, W 4, nf 1) | mult 4 (40 µA) | mult 8 (80 µA) | still 4 times MLO's width, so its current follows the first stage's |
| MS2 (nfet_g5v0d10v5, L 2, W 10, nf 1) | mult 4 (40 µA) | mult 8 (80 µA) | balances M2, and VG's falling slew doubles with it |

RZ (100 kohm), RDEG (46 kohm), the input pair, MWIND and the V-to-I loop are as before. By
scaling from the slew measured on the first cut (10.4 V/µs rising at tt with 10 µA into
1.28 pF), VG now slews at about 14 V/µs; this was not simulated again.

With windows at 0.9 and 1.5 µs the ss_cold run at 8.5 mA was refused (the rail and the anode
crept +0.74 mV/µs; see below); a scratch run with windows at 1.2 and 1.8 µs accepted it at 70.5°,
so the bench's windows now open at 1.2 µs. The least-squares quadratic found no crossing at
ff_cold and 8.5 mA, where the crossover sits on a tone, so the margin is now read from the
quadratic through the tone nearest unity and its two neighbours. From
`signoff sim signoff/salto.toml stability` (schematic, 2026-12-21, VF 2.8 V, anode at 2.78 V,
windows at 1.2 and 1.8 µs, margins from the committed post-processing applied to each run's
waveforms):

| Corner | 2.5 mA: margin, crossover | 8.5 mA: margin, crossover | V-to-I loop | pm_deg |
|---|---|---|---|---|
| tt | 64.1°, 2.85 MHz | 67.8°, 3.50 MHz | 89.5° | 64.1 |
| ss_cold | 66.6°, 2.58 MHz | 70.7°, 3.04 MHz (scratch run of the 8.5 mA load) | 94.1° | 66.6 |
| ss_hot | 64.5°, 2.10 MHz | 70.6°, 2.15 MHz | 89.7° | 64.5 |
| ff_cold | 63.6°, 3.91 MHz | refused: 66.9° and 65.3° at 5.0 MHz, 1.6° apart | 89.8° | none, the run fails |

At ff_cold and 8.5 mA the crossover sits on the 5 MHz tone and the two windows differ by more
than the bench allows although VDDOD and VG hold within 0.4 mV/µs, so that point stays
unmeasured. A stability run now simulates 2.42 µs a load, 7 to 9 CPU minutes a corner on the
shared machine (220 to 280 s a load), against the 4 minutes the sign-off's budget allows it.

From `signoff sim signoff/salto.toml loadstep --at vf=2.8` (schematic, 2026-12-21), every window
accepted:

| Corner | recover_us | ring_ratio | vout_shift_mv |
|---|---|---|---|
| tt | 0.82 | 0.00007 | -5.5 |
| ss_cold | 0.96 | 0.0022 | -8.0 |
| ss_hot | 1.13 | 0.0022 | -9.0 |
| ff_cold | 1.78 | 0.0029 | -8.0 |

With windows at 0.9 µs, at ss_cold and 8.5 mA the loop itself settles, but the rail and the anode creep up together
by about 3 mV with a time constant near 0.5 µs after a 3 mV dip in the first 0.1 µs, even
with every forced level taken from the end of an earlier run. The ITOT mirror's current rises
with VDDOD, the anode with it, and the sense filter passes that on to the target, so this slow
mode lies outside the regulation loop and is slowest where the mirror is weakest. The bench
refused that run; with the windows at 1.2 µs the mode has died out.

The recovery is slower than with the first cut's zero (0.73 us at tt, 1.53 us at ff_cold), and
ff_cold keeps 0.22 µs to the 2 µs row. The load step at the operating anode (VF 2.98 V) was not
run again. With the core extracted the margin fell by 7° at tt before (53.8° to 46.7°), of which
the wiring on fa took about 5°, so these schematic figures alone do not show the extracted row
met; the short fa route of the design review is the layout's part.
