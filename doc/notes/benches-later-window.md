# Benches: the window 2 us later

The loop and channel decks open their windows as soon as the settled start allows (1.51 us and
1.03 us). To show that the figures are not an artefact of the start, the same decks were run at
ss_hot and ff_cold with the lead 2 us longer (`make -f Makefile -f benches/review.mk
review-later`, which writes the decks into build/review/ with the lead changed and nothing
else). The two must agree within 5 mV, 5 ps and 1%. All figures are from the schematic,
2026-12-21, on the pump and feedback as they stood then.

## Loop

| Corner, VF | mod_ma | dv_min_v | dv_max_v | Agreement |
|---|---|---|---|---|
| ss_hot, 1.6 V | 5.7713 / 5.7712 | 1.4334 / 1.4342 | 1.4563 / 1.4570 | within 0.8 mV and 0.01% |
| ss_hot, 2.2 V | 5.7218 / 5.7213 | 0.95495 / 0.95419 | 0.97801 / 0.97601 | within 2.0 mV and 0.01% |
| ss_hot, 2.8 V | 5.6920 / 5.6918 | 0.82382 / 0.82375 | 0.84606 / 0.84600 | within 0.1 mV and 0.01% |
| ff_cold, 1.6 V | 5.8705 / 5.8704 | 1.9569 / 1.9569 | 2.0045 / 2.0045 | within 0.1 mV and 0.01% |
| ff_cold, 2.2 V | 5.8523 / refused | 1.3698 / refused | 1.4220 / refused | later window refused, 10.8 mV |
| ff_cold, 2.8 V | 5.8133 / refused | 0.95696 / refused | 1.0081 / refused | later window refused, 6.6 mV |

Each cell gives the normal window, then the later one. Where both windows were taken they agree
far inside the bounds, and the other figures of the loop bench (efficiency, ripple, VC, top
plate, tail and sense input) agree as closely. At ff_cold with VF 2.2 and 2.8 V the later window
was refused: the 10 ns average of VDDOD moved 10.8 and 6.6 mV in the 0.2 us before 3.51 us. This
is the wander at ff_cold that the pump and feedback are being changed for. The normal windows at
1.51 us were accepted in the same corner, so at ff_cold the acceptance of a window depends on
where the wander stands at that moment, and the figures there are not yet shown to be settled.

## Channel

The first later-window channel runs (window at 3.01 us) gave no figures. The PRBS7 stimulus held
12 pattern periods, 1.52 us at 1 Gb/s, so the data had stopped before the later window. At
ss_hot the post script refused the window because the current no longer followed the pattern
(correlation -0.11), and at ff_cold the anode's mean had moved with the stopped data and the
window check refused it (25.8 and 19.3 mV). The same limit would cut the normal window short if
it moved later, so the stimulus now holds 40 periods (`benches/prbs7.py`). The channel
runs with the window 2 us later are still to be made with `review-later`.

| Corner, bit rate | Normal window (1.03 us) | Later window (3.01 us) |
|---|---|---|
| ss_hot, 1 Gb/s | 5.7276 mA, 7.40 ps, 98.5% | no figure, data ended |
| ss_hot, 1.25 Gb/s | 5.7297 mA, 7.20 ps, 97.6% | no figure, data ended |
| ff_cold, 1 Gb/s | refused, 6.0 mV | no figure, data ended |
| ff_cold, 1.25 Gb/s | refused, 5.4 mV | no figure, data ended |

## At reltol 5e-4

The refusals above came from the simulator's wander (wander note). With the benches at reltol
5e-4, `review-later` was run again on the final circuit (schematic, 2026-12-21). The loop's
normal windows are from `signoff sim signoff/salto.toml loop` of the same day, at 1.01 us
(1.11 us for ss_hot, VF 2.8 V), and the later ones at 3.01 us.

| Corner, VF | mod_ma | dv_min_v | dv_max_v | Agreement |
|---|---|---|---|---|
| ss_hot, 1.6 V | 5.7676 / 5.7678 | 1.3560 / 1.3574 | 1.3863 / 1.3871 | within 1.4 mV and 0.01% |
| ss_hot, 2.2 V | 5.7229 / 5.7226 | 0.94859 / 0.94967 | 0.97815 / 0.97867 | within 1.1 mV and 0.01% |
| ss_hot, 2.8 V | 5.7323 / 5.7325 | 0.94910 / 0.95183 | 0.97990 / 0.98085 | within 2.7 mV and 0.01% |
| ff_cold, 1.6 V | 5.8679 / 5.8679 | 1.8755 / 1.8753 | 1.9404 / 1.9402 | within 0.2 mV and 0.01% |
| ff_cold, 2.2 V | 5.8479 / 5.8475 | 1.2845 / 1.2844 | 1.3488 / 1.3489 | within 0.1 mV and 0.01% |
| ff_cold, 2.8 V | 5.8153 / 5.8148 | 0.94171 / 0.94159 | 1.00522 / 1.00509 | within 0.2 mV and 0.01% |

The channel's normal windows are from `signoff sim signoff/salto.toml channel` of the same day,
at 1.01 us (1.11 us for ss_hot), and the later ones at 3.01 us.

| Corner, bit rate | mod_ma | dj_ps | eye_pct | Agreement |
|---|---|---|---|---|
| ss_hot, 1 Gb/s | 5.7594 / 5.7619 | 5.04 / 6.81 | 98.81 / 98.79 | within 1.8 ps and 0.05% |
| ss_hot, 1.25 Gb/s | 5.7646 / 5.7633 | 5.30 / 7.14 | 97.25 / 97.28 | within 1.8 ps and 0.03% |
| ff_cold, 1 Gb/s | 5.8159 / 5.8169 | 11.47 / 11.99 | 96.86 / 96.81 | within 0.5 ps and 0.05% |
| ff_cold, 1.25 Gb/s | 5.8178 / 5.8110 | 13.46 / 14.80 | 96.09 / 96.08 | within 1.3 ps and 0.12% |

Every pair agrees within the 5 mV, 5 ps and 1% that the design review asks, so the short start
changes no figure.

## With each corner's own levels

The settled starts now take each corner's levels from a 2.2 us loop run (settled-start note),
the loop and channel windows open 0.6 us after the data starts (0.8 us below VF 2.5 V), and the
OTA's compensation is the one of the regulation-margin note. `review-later` was run at ss_cold
and ff_cold with the windows 2 us later (`later=2u`, schematic, 2026-12-21). The normal windows
are from `signoff sim signoff/salto.toml loop` of the same day.

| Corner, VF | mod_ma | dv_min_v | dv_max_v | Agreement |
|---|---|---|---|---|
| ss_cold, 1.6 V | 5.8910 / 5.8948 | 1.4234 / 1.4236 | 1.4585 / 1.4585 | within 0.2 mV and 0.07% |
| ss_cold, 2.2 V | 5.8445 / 5.8607 | 0.95147 / 0.95094 | 0.98697 / 0.98586 | within 1.1 mV and 0.28% |
| ss_cold, 2.8 V | 5.8260 / 5.7700 | 0.95257 / 0.94881 | 0.98682 / 0.98299 | within 3.8 mV and 0.96% |
| ff_cold, 1.6 V | 5.8659 / 5.8646 | 1.8721 / 1.8727 | 1.9373 / 1.9370 | within 0.6 mV and 0.02% |
| ff_cold, 2.2 V | 5.8438 / 5.8415 | 1.2804 / 1.2810 | 1.3440 / 1.3452 | within 1.2 mV and 0.04% |
| ff_cold, 2.8 V | 5.8120 / 5.8112 | 0.94145 / 0.94137 | 1.00519 / 1.00460 | within 0.6 mV and 0.01% |

The loop agrees within the 5 mV and 1% of the design review. ss_cold at VF 2.8 V comes closest
(3.8 mV and 0.96%): the rail there still falls by about 3 mV over the next microsecond as the
sense filter follows the ITOT mirror's slow drift.

The channel's repeat at ss_cold uses the channel deck's own anode levels in both runs; at
ff_cold the normal runs took the loop deck's levels, a day's earlier step of the same change.

| Corner, bit rate | mod_ma | dj_ps | eye_pct | Agreement |
|---|---|---|---|---|
| ss_cold, 1 Gb/s | 5.9162 / 5.9051 | 19.99 / 19.22 | 98.57 / 98.76 | within 0.8 ps and 0.19% |
| ss_cold, 1.25 Gb/s | 5.9641 / 5.9853 | 19.70 / 19.51 | 97.29 / 97.30 | within 0.2 ps and 0.36% |
| ff_cold, 1 Gb/s | 5.7875 / 5.7795 | 8.71 / 9.18 | 96.97 / 97.45 | within 0.5 ps and 0.50% |
| ff_cold, 1.25 Gb/s | 5.7774 / 5.7867 | 12.40 / 14.38 | 95.85 / 95.45 | within 2.0 ps and 0.41% |

Every pair agrees within the 5 mV, 5 ps and 1% of the design review, so the short start changes
no figure.
