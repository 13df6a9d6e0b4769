# salto_feedback: phase margin of the regulation loop

## Measurement

The regulation loop runs from the OTA through VG, the series device, VC, the doubler, VDDOD and
the divider back to the OTA's fa input. The pump is switched, so the loop is measured in a
transient run. The stability bench breaks it at the only gate on fa (the OTA's MINF) with four
3 mV tones in series (1, 2, 4 and 8 MHz), takes the Fourier coefficient of both sides of the
injection over one whole microsecond, and forms L = -v(fa)/v(fa_gate) at each tone. The
crossover is interpolated in log |L| against log f and the margin is 180° plus the phase of L
there, also interpolated. Each run starts settled (VDDOD, VC, VG, the OTA's first stage and the
sense filter by .ic, salto_ctrl's flops held after release with the clock low), so the fit window
opens at 0.8 us. A tone set whose |L| rises from one tone to the next is refused, because no
settled loop of this shape gives one.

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
