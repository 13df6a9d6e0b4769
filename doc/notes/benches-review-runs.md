# Benches: review runs outside CI

Three decks in `benches/review/` cover the sequences that the sign-off benches do not: VDDP up
before VDD with EN strapped high, the pump clock stopped while enabled, and an open VCSEL. They
run from `benches/review.toml` through `make -f Makefile -f benches/review.mk review` and print
the peak VDDOD, the least top plate and the largest forward bias of the pump's junctions
(`benches/review/post_review.py`): n+ on VC and on the top plates against the substrate, p+ on
the top plates against the VDDOD n-well, and the hold device's p+ source on VDDP against the same
well. The limits are the architecture's device-voltage budget (VDDOD at most 4.5 V, no junction
forward-biased past 0.3 V). All figures are from the schematic, on the pump and feedback of the
branch as it stood on 2026-12-21, before the other workers' fixes for the lost clock and the
wander.

## VDDP before VDD, EN strapped high (R9)

VDDP ramps to 3.3 V at 0.1 us in 0.1 us, VDD follows 1 us later, EN is tied to VDD through
50 ohm, and the board clock starts once VDD is up. The code pins rise with VDD. The run starts
from rest, so the logic's flops take whatever state the cells power up into.

| Figure | tt |
|---|---|
| peak VDDOD | 3.77 V |
| least top plate | -0.72 V, at 0.17 us during the VDDP ramp |
| largest forward bias | 1.22 V, VDDP over VDDOD at 0.15 us; 0.80 V while VDD is absent |
| VDDOD while VDD is absent | 2.43 to 2.50 V |
| LOOP_ON | high at 1.17 us, as VDD rises, before the first pump clock edge |

LOOP_ON came up with the loop flop already set, which the ripple counter allows (the test from
every state counts it as released), so the loop was released before the pump started. VDDOD
still rose without overshoot (3.53 V at 1.3 us, 3.39 V at 2 us, 3.77 V at 4.5 us). Two misses
of the device-voltage budget appear, and both belong to the pump: with VDD absent the hold on
VDDOD is not driven, so VDDOD rests about 0.8 V below VDDP and the hold device's p+ source is
forward-biased into its n-well for as long as VDD stays off, and a top plate falls to -0.72 V
during the VDDP ramp. They are listed for the pump, and a start with LOOP_ON set at power-up is
listed for the logic: a power-on clear from VDD, or a loop flop that powers up clear, would keep
the architecture's order (pump first, loop 16 edges later).

## Open VCSEL (R10)

The deck starts settled as the loop deck does at VF 2.8 V with idle data, with only the pad's
0.3 pF left on OUT, so the bond wire is open from the start. The driver pulls the anode up to the
rail, the sense follows, and the loop raises VDDOD until the over-voltage limiter or the VC
ceiling holds it. Runs of 3 us.

| Figure | ff_cold | ss_cold |
|---|---|---|
| peak VDDOD | 4.33 V | 3.98 V |
| VDDOD held at | 4.28 V (limiter) | 3.95 V (VC ceiling) |
| least top plate | 0.55 V | 0.97 V |
| largest forward bias, whole run | 0.59 V | 0.56 V |
| largest forward bias after 0.1 us | 0.29 V | 0.17 V |

The largest forward bias of the whole run is a top plate above VDDOD at the first transfer,
10 ns after the start, where the forced flying-capacitor charge meets the forced rail. It is an
artefact of the settled start, and after 0.1 us the figure stays within the 0.3 V budget. The
peak row is met at both corners, and the bias row is met once the start is left out.

## Pump clock stopped for 1 us (R10)

The deck starts settled with idle data, runs the clock for 50 cycles, holds it low for 1 us
while EN stays high, and resumes it in phase at 1.505 us. Runs of 3.5 us.

| Figure | ff_cold, VF 1.6 V | ff_cold, VF 2.8 V | ss_cold, VF 1.6 V | ss_cold, VF 2.8 V |
|---|---|---|---|---|
| VDDOD during the stop | 2.40 V | 2.46 V | 1.82 V | 1.86 V |
| peak VDDOD | 3.66 V | 4.11 V | 3.51 V | 3.92 V |
| least top plate | -0.56 V | -0.52 V | -0.61 V | -0.37 V |
| largest forward bias | 1.26 V | 1.24 V | 1.18 V | 1.25 V |

The peak stays below 4.5 V at both corners. The junction budget is missed by a wide margin. While
the clock is stopped the load discharges VDDOD to 1.8 to 2.5 V, so VDDP stands 1.1 to 1.2 V above
the hold device's n-well. At the first transfer after the restart a top plate rises 1.16 to
1.26 V above VDDOD and the other falls to between -0.37 and -0.61 V. This is the lost-clock case
that the pump is being changed for, and these runs are on the pump before that change. They
should be repeated with `make -f Makefile -f benches/review.mk review-faults` once it lands.
