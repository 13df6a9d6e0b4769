# Benches: block benches at the crossings of the ranges

The sign-off corners move process, supplies, temperature and passives together: slow
transistors with low supplies and high resistors and capacitors, fast ones with high supplies,
low passives and cold. The specification's ranges also allow the crossings of these, and each
block's shortest bench is run at them, outside CI, before the corners count as closed. The
decks are signoff-format copies of the block benches in `benches/crossings/`, judged by
`benches/crossings/crossings.toml`, which includes `signoff/salto.toml` and adds the crossing
corners and one row for each block budget of the SALTO architecture. They run with

    make -f Makefile -f benches/crossings.mk crossings

and write to `build/crossings/BENCH`. The configuration is not in `signoff/`, and the target is
not part of `all`, so CI runs neither. Every figure below is from the schematic, from the runs
of 2026-12-22 on the pump with the mended level shifter (split-supplies note).

## Corners

Every pairing of the supplies' ends (VDD 1.71 and 1.89 V, VDDP 3.0 and 3.6 V) is run at tt, ss
and ff, at -40 and 85 C, with the passives following the process (nominal at tt, high at ss, low
at ff). Four of these 24 are corners with names of their own: ss_cold, ss_hot and ff_cold of the
sign-off, and fast_hot_low. The grid's other corners are named PROCESS_TEMPERATURE_VDD_VDDP, for
example ss_cold_1v71_3v6. Four more corners complete the set:

| Corner | Process | VDD (V) | VDDP (V) | Temperature (C) | Resistors and capacitors | Crossing |
|---|---|---|---|---|---|---|
| tt | tt | 1.8 | 3.3 | 27 | nominal | reference |
| tt_1v71_3v6 | tt | 1.71 | 3.6 | 27 | nominal | low core supply, high pump supply |
| fast_rchigh | ff | 1.71 | 3.6 | -40 | high | fast transistors with high passives |
| slow_rclow | ss | 1.71 | 3.0 | 85 | low | slow transistors with low passives |

fast_rchigh puts the coupler's common mode highest (1.98 V), which lifts the Imod pair's tail,
while the driver's high dummy load hangs from the lowest VDD, so the shunt device has its least
Vds. slow_rclow gives the LA low loads and a low gm, and the pump its slowest switches with the
smallest capacitors. A low VDD with a high VDDP gives the pump's clock level shifter its least
pull-down against its strongest latch.

## Benches

| Block | Bench | Deck | Stimulus and load | Runs a corner |
|---|---|---|---|---|
| salto_pump | pump_block | benches/crossings/pump.sp | CLKP 100 MHz through 200 ohm with 100 ps edges, EN raised 50 ns after an operating point with EN low, VG at 0 V through 1 kohm, 50 uA into IFLR, 430 ohm from VDDOD, 200 ns | 1 |
| salto_la, salto_coupler | la_block | benches/crossings/la.sp | .ac, then 100 mV pp from 50 ohm with 100 ps edges, 1010 and PRBS7 from its run of seven ones; driver pair and its 50 ohm loads at the gates | 2 (1 and 1.25 Gb/s) |
| salto_driver, salto_bias | driver_block | benches/crossings/driver.sp | coupler stand-in from 100 ohm, 8 ones, 8 zeros and 1010, ITOT 20, IMOD 24, rail 0.85 V above VF, bench VCSEL | 3 (VF 1.6, 2.2, 2.8 V) |
| salto_pump, salto_feedback | core_block | benches/crossings/core.sp | settled regulation at 8.45 mA into a 1:20 mirror stand-in, clock, EN and LOOP_ON through 200 ohm, window 1.2 to 1.5 us | 3 (VF 1.6, 2.2, 2.8 V) |
| salto_feedback, V-to-I loop | vtoi | benches/stability.py --vtoi | .ac loop gain broken at vifb | 1 |
| salto_ctrl | ctrl_block | benches/crossings/ctrl.sp | CLK at 100 MHz and EN from 50 ohm with 100 ps edges, EN rising at 32 ns; the pump's clock inputs and the feedback's release switch as load | 1 |

The pump bench starts from EN low, so a level shifter that cannot flip leaves both bottom plates
still, which its edge row counts. The driver deck sets the rail at the specification's least
headroom (0.85 V above VF) rather than the block bench's 1.0 V, so that the headroom, modulation
and Itot figures are taken where the budget has to hold. The core deck keeps only the settled
regulation of the block bench and starts from the levels the load needs: boosting where VF + 1 V
lies above the VC floor's rest at VDDP + 0.05 V, and resting on the floor below it.

## Results

Where a bench runs at three VF values or two bit rates, the figure is the worst of them unless
the column names one. The misses are listed after the tables.

salto_pump (pump_block). The rows ask for ten rising edges of each bottom plate in the last
100 ns and VDDOD above VDDP at the end.

| Corner | edges a plate, last 100 ns | VDDOD - VDDP at 200 ns (V) | VC (V) | level-shifter swing (V) | lsa low (V) | lsb low (V) |
|---|---|---|---|---|---|---|
| tt | 10 | 0.665 | 1.245 | 3.47 | -0.133 | -0.114 |
| ss_cold | 10 | 0.723 | 1.230 | 3.11 | -0.078 | -0.066 |
| ss_hot | 10 | 0.527 | 1.101 | 3.18 | -0.130 | -0.123 |
| ff_cold | 10 | 0.285 | 0.838 | 3.77 | -0.124 | -0.114 |
| fast_hot_low | 10 | 0.818 | 1.468 | 3.20 | -0.148 | -0.144 |
| fast_rchigh | 10 | 0.419 | 0.907 | 3.73 | -0.093 | -0.087 |
| slow_rclow | 10 | 0.666 | 1.337 | 3.18 | -0.130 | -0.123 |
| tt_1v71_3v6 | 10 | 0.320 | 0.907 | 3.74 | -0.104 | -0.094 |
| tt_cold_1v71_3v0 | 10 | 0.955 | 1.519 | 3.13 | -0.092 | -0.085 |
| tt_cold_1v71_3v6 | 10 | 0.372 | 0.884 | 3.72 | -0.085 | -0.075 |
| tt_cold_1v89_3v0 | 10 | 0.945 | 1.509 | 3.18 | -0.125 | -0.117 |
| tt_cold_1v89_3v6 | 10 | 0.393 | 0.912 | 3.76 | -0.115 | -0.107 |
| tt_hot_1v71_3v0 | 10 | 0.699 | 1.323 | 3.20 | -0.147 | -0.139 |
| tt_hot_1v71_3v6 | 10 | 0.203 | 0.841 | 3.78 | -0.127 | -0.122 |
| tt_hot_1v89_3v0 | 10 | 0.670 | 1.295 | 3.25 | -0.183 | -0.177 |
| tt_hot_1v89_3v6 | 10 | 0.257 | 0.872 | 3.82 | -0.159 | -0.155 |
| ss_cold_1v71_3v6 | 10 | 0.438 | 0.959 | 3.70 | -0.067 | -0.060 |
| ss_cold_1v89_3v0 | 10 | 0.711 | 1.219 | 3.15 | -0.107 | -0.097 |
| ss_cold_1v89_3v6 | 10 | 0.460 | 0.930 | 3.74 | -0.101 | -0.088 |
| ss_hot_1v71_3v6 | 10 | 0.156 | 0.780 | 3.76 | -0.114 | -0.109 |
| ss_hot_1v89_3v0 | 10 | 0.560 | 1.134 | 3.23 | -0.166 | -0.168 |
| ss_hot_1v89_3v6 | 10 | 0.157 | 0.781 | 3.81 | -0.145 | -0.145 |
| ff_cold_1v71_3v0 | 10 | 1.086 | 1.632 | 3.14 | -0.100 | -0.094 |
| ff_cold_1v71_3v6 | 10 | 0.290 | 0.842 | 3.73 | -0.093 | -0.087 |
| ff_cold_1v89_3v0 | 10 | 1.062 | 1.624 | 3.19 | -0.136 | -0.124 |
| ff_hot_1v71_3v6 | 10 | 0.216 | 0.856 | 3.78 | -0.124 | -0.126 |
| ff_hot_1v89_3v0 | 10 | 0.820 | 1.470 | 3.23 | -0.172 | -0.167 |
| ff_hot_1v89_3v6 | 10 | 0.217 | 0.856 | 3.82 | -0.152 | -0.159 |

salto_la and salto_coupler (la_block). Budgets: gain at least 26 dB, swing at least 0.72 V pp,
supply at most 12 mA, jitter at most 30 ps, coupler corner at most 400 kHz, loss at least
-0.915 dB.

| Corner | gain (dB) | gate swing (V pp) | supply, 1 Gb/s (mA) | DJ 1 Gb/s (ps) | DJ 1.25 Gb/s (ps) | bandwidth (GHz) | coupler corner (kHz) | coupler loss (dB) | gate common mode (V) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 32.07 | 0.969 | 11.829 | 1.53 | 1.28 | 1.36 | 150 | -0.73 | 1.808 |
| ss_cold | 36.88 | 1.086 | 11.806 | 2.60 | 2.29 | 1.29 | 123 | -0.68 | 1.634 |
| ss_hot | 33.06 | 1.127 | 11.684 | 1.50 | 2.14 | 1.24 | 117 | -0.61 | 1.637 |
| ff_cold | 31.55 | 0.817 | 11.980 | 1.41 | 1.32 | 1.51 | 197 | -0.91 | 1.975 |
| fast_hot_low | 26.59 | 0.824 | 11.620 | 1.61 | 1.74 | 1.42 | 188 | -0.80 | 1.648 |
| fast_rchigh | 36.83 | 1.102 | 11.915 | 2.13 | 1.86 | 1.29 | 119 | -0.72 | 1.965 |
| slow_rclow | 27.06 | 0.817 | 11.530 | 1.75 | 1.65 | 1.46 | 195 | -0.76 | 1.647 |
| tt_1v71_3v6 | 31.85 | 0.962 | 11.730 | 1.51 | 1.33 | 1.35 | 150 | -0.73 | 1.972 |
| tt_cold_1v71_3v0 | 34.09 | 0.944 | 11.771 | 2.73 | 2.38 | 1.38 | 153 | -0.78 | 1.641 |
| tt_cold_1v71_3v6 | 34.09 | 0.946 | 11.779 | 2.80 | 2.34 | 1.38 | 153 | -0.78 | 1.970 |
| tt_cold_1v89_3v0 | 34.51 | 0.962 | 11.997 | 2.61 | 2.40 | 1.39 | 153 | -0.78 | 1.641 |
| tt_cold_1v89_3v6 | 34.51 | 0.964 | 12.020 | 2.60 | 2.27 | 1.39 | 153 | -0.78 | 1.970 |
| tt_hot_1v71_3v0 | 30.30 | 0.980 | 11.668 | 1.57 | 1.90 | 1.32 | 146 | -0.70 | 1.643 |
| tt_hot_1v71_3v6 | 30.30 | 0.981 | 11.678 | 1.63 | 1.86 | 1.32 | 146 | -0.70 | 1.973 |
| tt_hot_1v89_3v0 | 30.73 | 0.998 | 11.878 | 1.61 | 1.77 | 1.33 | 146 | -0.70 | 1.644 |
| tt_hot_1v89_3v6 | 30.73 | 0.998 | 11.885 | 1.53 | 1.79 | 1.33 | 146 | -0.70 | 1.974 |
| ss_cold_1v71_3v6 | 36.88 | 1.087 | 11.803 | 2.64 | 2.31 | 1.29 | 123 | -0.68 | 1.964 |
| ss_cold_1v89_3v0 | 37.30 | 1.100 | 11.996 | 2.40 | 2.03 | 1.31 | 123 | -0.68 | 1.636 |
| ss_cold_1v89_3v6 | 37.30 | 1.099 | 11.991 | 2.53 | 2.01 | 1.31 | 123 | -0.68 | 1.967 |
| ss_hot_1v71_3v6 | 33.06 | 1.129 | 11.692 | 1.64 | 2.12 | 1.24 | 117 | -0.61 | 1.967 |
| ss_hot_1v89_3v0 | 33.53 | 1.144 | 11.894 | 1.37 | 1.76 | 1.25 | 117 | -0.61 | 1.639 |
| ss_hot_1v89_3v6 | 33.53 | 1.144 | 11.894 | 1.45 | 1.94 | 1.25 | 117 | -0.61 | 1.969 |
| ff_cold_1v71_3v0 | 31.13 | 0.800 | 11.736 | 1.60 | 1.26 | 1.50 | 197 | -0.91 | 1.645 |
| ff_cold_1v71_3v6 | 31.13 | 0.803 | 11.755 | 1.45 | 1.25 | 1.50 | 197 | -0.91 | 1.975 |
| ff_cold_1v89_3v0 | 31.55 | 0.817 | 11.978 | 1.53 | 1.40 | 1.51 | 197 | -0.91 | 1.645 |
| ff_hot_1v71_3v6 | 26.59 | 0.823 | 11.614 | 1.69 | 1.63 | 1.42 | 188 | -0.80 | 1.978 |
| ff_hot_1v89_3v0 | 27.01 | 0.843 | 11.862 | 1.66 | 1.55 | 1.44 | 188 | -0.80 | 1.648 |
| ff_hot_1v89_3v6 | 27.01 | 0.842 | 11.856 | 1.69 | 1.68 | 1.44 | 188 | -0.80 | 1.978 |

salto_driver and salto_bias (driver_block). Budgets: modulation at least 5.4 mA, VDDOD - V(OUT)
at least 0.6 V, tail at least 0.35 V, IMOD error within 4%, bias at most 500 uA.

| Corner | modulation (mA) | least VDDOD - V(OUT) (V) | least tail (V) | IMOD error (%) | bias (uA) | Itot in a one (mA) | least shunt Vds (V) |
|---|---|---|---|---|---|---|---|
| tt | 5.71 | 0.675 | 0.711 | -1.73 | 69.7 | 7.63 | 0.685 |
| ss_cold | 5.79 | 0.681 | 0.481 | -4.55 | 68.4 | 7.47 | 0.779 |
| ss_hot | 5.56 | 0.686 | 0.572 | -3.48 | 69.1 | 7.43 | 0.718 |
| ff_cold | 5.79 | 0.671 | 0.848 | -0.21 | 70.1 | 7.67 | 0.654 |
| fast_hot_low | 5.53 | 0.680 | 0.665 | -2.17 | 70.4 | 7.58 | 0.695 |
| fast_rchigh | 5.82 | 0.672 | 0.841 | -1.08 | 69.7 | 7.69 | 0.412 |
| slow_rclow | 5.49 | 0.699 | 0.572 | -3.50 | 69.1 | 7.22 | 0.796 |
| tt_1v71_3v6 | 5.69 | 0.684 | 0.841 | -1.32 | 69.5 | 7.49 | 0.470 |
| tt_cold_1v71_3v0 | 5.74 | 0.679 | 0.526 | -3.85 | 69.1 | 7.52 | 0.767 |
| tt_cold_1v71_3v6 | 5.75 | 0.684 | 0.791 | -1.69 | 69.1 | 7.47 | 0.501 |
| tt_cold_1v89_3v0 | 5.70 | 0.670 | 0.530 | -3.68 | 69.5 | 7.68 | 0.941 |
| tt_cold_1v89_3v6 | 5.82 | 0.671 | 0.799 | -0.94 | 69.5 | 7.67 | 0.666 |
| tt_hot_1v71_3v0 | 5.55 | 0.682 | 0.618 | -2.77 | 69.8 | 7.54 | 0.705 |
| tt_hot_1v71_3v6 | 5.58 | 0.685 | 0.882 | -1.01 | 69.8 | 7.53 | 0.442 |
| tt_hot_1v89_3v0 | 5.55 | 0.667 | 0.622 | -2.52 | 70.1 | 7.78 | 0.875 |
| tt_hot_1v89_3v6 | 5.65 | 0.668 | 0.888 | -0.22 | 70.1 | 7.78 | 0.606 |
| ss_cold_1v71_3v6 | 5.79 | 0.686 | 0.744 | -2.22 | 68.5 | 7.42 | 0.516 |
| ss_cold_1v89_3v0 | 5.73 | 0.670 | 0.484 | -4.35 | 68.9 | 7.68 | 0.954 |
| ss_cold_1v89_3v6 | 5.85 | 0.672 | 0.751 | -1.54 | 68.9 | 7.66 | 0.681 |
| ss_hot_1v71_3v6 | 5.59 | 0.690 | 0.834 | -1.53 | 69.2 | 7.42 | 0.455 |
| ss_hot_1v89_3v0 | 5.56 | 0.667 | 0.576 | -3.22 | 69.5 | 7.78 | 0.889 |
| ss_hot_1v89_3v6 | 5.66 | 0.669 | 0.840 | -0.81 | 69.5 | 7.77 | 0.620 |
| ff_cold_1v71_3v0 | 5.69 | 0.679 | 0.573 | -3.18 | 69.8 | 7.52 | 0.758 |
| ff_cold_1v71_3v6 | 5.71 | 0.683 | 0.840 | -1.08 | 69.7 | 7.48 | 0.488 |
| ff_cold_1v89_3v0 | 0.62 | 0.244 | 0.577 | 682.29 | 70.1 | 7.69 | 0.825 |
| ff_hot_1v71_3v6 | 5.56 | 0.682 | 0.931 | -0.54 | 70.4 | 7.57 | 0.430 |
| ff_hot_1v89_3v0 | 5.55 | 0.667 | 0.669 | -1.87 | 70.8 | 7.78 | 0.865 |
| ff_hot_1v89_3v6 | 5.63 | 0.668 | 0.938 | 0.48 | 70.8 | 7.77 | 0.594 |

salto_pump and salto_feedback (core_block). Budgets: ripple at most 80 mV pp, output resistance
at most 75 ohm, VDDOD - sense between 0.85 and 1.15 V, move within 5 mV, top plate at least
-0.3 V, well forward bias at most 0.3 V.

| Corner | ripple (mV pp) | Rout at 2.8 V (ohm) | least VDDOD - sense (V) | greatest at 2.8 V (V) | mean at 2.8 V (V) | move before window (mV) | least top plate (V) | well forward bias (V) | VC + VDDP at 2.8 V (V) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 43.6 | 59.6 | 0.971 | 1.013 | 1.0005 | -0.08 | 0.371 | 0.027 | 4.292 |
| ss_cold | 34.7 | 49.9 | 0.975 | 1.009 | 0.9984 | -0.74 | 0.381 | 0.056 | 4.208 |
| ss_hot | 29.3 | 59.6 | 0.978 | 1.005 | 0.9974 | 0.87 | 0.276 | 0.019 | 4.287 |
| ff_cold | 63.3 | 64.5 | 0.957 | 1.018 | 0.9996 | -0.43 | 0.312 | 0.047 | 4.335 |
| fast_hot_low | 44.2 | 66.2 | 0.970 | 1.014 | 1.0003 | -0.30 | 0.277 | 0.022 | 4.346 |
| fast_rchigh | 48.0 | 54.9 | 0.969 | 1.013 | 1.0004 | 0.35 | 0.462 | 0.053 | 4.255 |
| slow_rclow | 40.4 | 67.2 | 0.972 | 1.011 | 0.9986 | 0.14 | 0.206 | 0.020 | 4.351 |
| tt_1v71_3v6 | 48.1 | 62.5 | 0.968 | 1.014 | 1.0006 | 0.07 | 0.395 | 0.030 | 4.317 |
| tt_cold_1v71_3v0 | 42.2 | 53.5 | 0.972 | 1.013 | 1.0000 | -0.40 | 0.338 | 0.047 | 4.240 |
| tt_cold_1v71_3v6 | 52.8 | 58.8 | 0.964 | 1.016 | 1.0005 | -0.18 | 0.382 | 0.052 | 4.287 |
| tt_cold_1v89_3v0 | 42.3 | 53.5 | 0.972 | 1.013 | 1.0002 | -0.45 | 0.338 | 0.047 | 4.240 |
| tt_cold_1v89_3v6 | 53.0 | 58.8 | 0.964 | 1.015 | 1.0002 | 0.48 | 0.381 | 0.053 | 4.287 |
| tt_hot_1v71_3v0 | 35.5 | 62.3 | 0.976 | 1.010 | 0.9997 | -0.35 | 0.299 | 0.018 | 4.313 |
| tt_hot_1v71_3v6 | 45.6 | 66.1 | 0.969 | 1.012 | 1.0004 | 0.20 | 0.406 | 0.023 | 4.346 |
| tt_hot_1v89_3v0 | 35.6 | 62.2 | 0.975 | 1.010 | 0.9996 | 0.24 | 0.299 | 0.018 | 4.312 |
| tt_hot_1v89_3v6 | 45.1 | 66.1 | 0.969 | 1.012 | 1.0003 | 0.22 | 0.406 | 0.023 | 4.346 |
| ss_cold_1v71_3v6 | 44.1 | 54.3 | 0.969 | 1.011 | 0.9992 | 0.35 | 0.441 | 0.057 | 4.247 |
| ss_cold_1v89_3v0 | 34.7 | 49.9 | 0.975 | 1.009 | 0.9985 | -0.97 | 0.381 | 0.056 | 4.208 |
| ss_cold_1v89_3v6 | 44.2 | 54.2 | 0.969 | 1.011 | 0.9992 | -0.50 | 0.442 | 0.059 | 4.246 |
| ss_hot_1v71_3v6 | 37.2 | 61.9 | 0.972 | 1.008 | 0.9986 | 0.96 | 0.461 | 0.022 | 4.308 |
| ss_hot_1v89_3v0 | 28.9 | 59.5 | 0.978 | 1.006 | 0.9977 | 1.05 | 0.277 | 0.019 | 4.286 |
| ss_hot_1v89_3v6 | 36.9 | 61.9 | 0.972 | 1.008 | 0.9987 | 1.17 | 0.461 | 0.024 | 4.309 |
| ff_cold_1v71_3v0 | 52.3 | 58.0 | 0.966 | 1.017 | 1.0000 | -0.26 | 0.278 | 0.040 | 4.278 |
| ff_cold_1v71_3v6 | 65.0 | 64.4 | 0.958 | 1.019 | 1.0000 | 0.37 | 0.311 | 0.047 | 4.334 |
| ff_cold_1v89_3v0 | 51.6 | 58.0 | 0.966 | 1.016 | 0.9999 | -0.26 | 0.279 | 0.039 | 4.278 |
| ff_hot_1v71_3v6 | 55.1 | 71.1 | 0.955 | 1.008 | 0.9924 | 0.80 | 0.341 | 0.027 | 4.381 |
| ff_hot_1v89_3v0 | 44.6 | 66.2 | 0.970 | 1.013 | 1.0001 | -0.29 | 0.277 | 0.022 | 4.347 |
| ff_hot_1v89_3v6 | 55.5 | 71.2 | 0.954 | 1.007 | 0.9920 | 0.52 | 0.341 | 0.027 | 4.381 |

V-to-I loop of salto_feedback (vtoi, at least 60 degrees) and salto_ctrl (ctrl_block, exactly
16 CLKP edges from EN to LOOP_ON, LOOP_ON at least 1.6 V):

| Corner | V-to-I margin (deg) | crossover (MHz) |
|---|---|---|
| tt | 89.5 | 4.37 |
| ss_cold | 94.1 | 4.47 |
| ss_hot | 89.7 | 3.29 |
| ff_cold | 89.8 | 6.12 |
| fast_hot_low | 85.8 | 4.41 |
| fast_rchigh | 95.5 | 4.84 |
| slow_rclow | 85.4 | 4.20 |
| tt_1v71_3v6 | 89.6 | 4.41 |
| tt_cold_1v71_3v0 | 92.0 | 5.17 |
| tt_cold_1v71_3v6 | 92.3 | 5.29 |
| tt_cold_1v89_3v0 | 92.0 | 5.17 |
| tt_cold_1v89_3v6 | 92.3 | 5.29 |
| tt_hot_1v71_3v0 | 87.9 | 3.80 |
| tt_hot_1v71_3v6 | 88.0 | 3.88 |
| tt_hot_1v89_3v0 | 87.9 | 3.80 |
| tt_hot_1v89_3v6 | 88.0 | 3.88 |
| ss_cold_1v71_3v6 | 94.5 | 4.57 |
| ss_cold_1v89_3v0 | 94.1 | 4.47 |
| ss_cold_1v89_3v6 | 94.5 | 4.57 |
| ss_hot_1v71_3v6 | 90.0 | 3.35 |
| ss_hot_1v89_3v0 | 89.7 | 3.30 |
| ss_hot_1v89_3v6 | 89.9 | 3.35 |
| ff_cold_1v71_3v0 | 89.5 | 5.99 |
| ff_cold_1v71_3v6 | 89.8 | 6.12 |
| ff_cold_1v89_3v0 | 89.5 | 5.99 |
| ff_hot_1v71_3v6 | 85.9 | 4.49 |
| ff_hot_1v89_3v0 | 85.8 | 4.41 |
| ff_hot_1v89_3v6 | 85.9 | 4.49 |

| Corner | edges to LOOP_ON | EN to first CLKP (ns) | EN to LOOP_ON (ns) | LOOP_ON high (V) |
|---|---|---|---|---|
| tt | 16 | 23.2 | 174.7 | 1.80 |
| ss_cold | 16 | 23.2 | 175.4 | 1.71 |
| ss_hot | 16 | 23.2 | 175.4 | 1.71 |
| ff_cold | 16 | 23.2 | 174.3 | 1.89 |
| fast_hot_low | 16 | 23.2 | 174.5 | 1.71 |
| fast_rchigh | 16 | 23.2 | 174.5 | 1.71 |
| slow_rclow | 16 | 23.2 | 175.4 | 1.71 |
| tt_1v71_3v6 | 16 | 23.2 | 174.8 | 1.71 |
| tt_cold_1v71_3v0 | 16 | 23.2 | 174.9 | 1.71 |
| tt_cold_1v71_3v6 | 16 | 23.2 | 174.9 | 1.71 |
| tt_cold_1v89_3v0 | 16 | 23.2 | 174.5 | 1.89 |
| tt_cold_1v89_3v6 | 16 | 23.2 | 174.5 | 1.89 |
| tt_hot_1v71_3v0 | 16 | 23.2 | 174.8 | 1.71 |
| tt_hot_1v71_3v6 | 16 | 23.2 | 174.8 | 1.71 |
| tt_hot_1v89_3v0 | 16 | 23.2 | 174.5 | 1.89 |
| tt_hot_1v89_3v6 | 16 | 23.2 | 174.5 | 1.89 |
| ss_cold_1v71_3v6 | 16 | 23.2 | 175.4 | 1.71 |
| ss_cold_1v89_3v0 | 16 | 23.2 | 174.9 | 1.89 |
| ss_cold_1v89_3v6 | 16 | 23.2 | 174.9 | 1.89 |
| ss_hot_1v71_3v6 | 16 | 23.2 | 175.4 | 1.71 |
| ss_hot_1v89_3v0 | 16 | 23.2 | 175.0 | 1.89 |
| ss_hot_1v89_3v6 | 16 | 23.2 | 175.0 | 1.89 |
| ff_cold_1v71_3v0 | 16 | 23.2 | 174.5 | 1.71 |
| ff_cold_1v71_3v6 | 16 | 23.2 | 174.5 | 1.71 |
| ff_cold_1v89_3v0 | 16 | 23.2 | 174.3 | 1.89 |
| ff_hot_1v71_3v6 | 16 | 23.2 | 174.5 | 1.71 |
| ff_hot_1v89_3v0 | 16 | 23.2 | 174.3 | 1.89 |
| ff_hot_1v89_3v6 | 16 | 23.2 | 174.3 | 1.89 |

## Misses

Before the level shifter was mended (split-supplies note) the pump bench counted no edge at
tt_1v71_3v6, tt_cold_1v71_3v6, ss_cold_1v71_3v6, ss_hot_1v71_3v6, ff_cold_1v71_3v6 and
fast_rchigh, every corner with VDD 1.71 V and VDDP 3.6 V except the hot ones at tt and ff. The
core figures of fast_rchigh recorded before then were taken before the latch PMOS were widened
and do not hold for that pump. Every pump and core row is now met at all 28 corners.

The misses that stay are listed in `signoff/pending` under crossings:

| Bench | Corner | Figure | Budget | Note |
|---|---|---|---|---|
| la_block | tt_cold_1v89_3v6 | LA supply 12.020 mA | at most 12 | the highest VDD and cold; 11.997 mA at tt_cold_1v89_3v0 |
| driver_block | ss_cold | IMOD error -4.55% (VF 1.6 V) | within 4% | the units at 0.45 V of Vds (driver IMOD note) |
| driver_block | ss_cold_1v89_3v0 | IMOD error -4.35% (VF 1.6 V) | within 4% | the same cause |
| driver_block | ff_cold_1v89_3v0 | modulation 0.62 mA, VDDOD - V(OUT) 0.244 V, IMOD 46 mA (VF 2.8 V; 1.21 mA at 2.2 V) | 5.4 mA, 0.6 V, 4% | see below |

At ff_cold_1v89_3v0 and VF 2.2 and 2.8 V the driver deck's operating point needed gmin stepping
and came out with salto_bias's enable inverter at 0.76 V and IREF at 0.04 V. salto_bias then
carried 50 uA instead of 70 uA through the whole run, and the IMOD and ITOT DACs far more than
their codes ask. At VF 1.6 V the same corner starts normally and meets every row. Whether
salto_bias can come up in that state from a real power-up has not been examined.

salto_ctrl counts 16 edges at every corner. A first run of its deck, loaded by the pump's clock
inverter alone as before, counted none at tt_hot_1v89_3v0 and tt_hot_1v89_3v6: the operating
point, with EN low, left LOOP_ON near half of VDD, and it crossed that level in the first
picosecond of the run. With the pump's present clock inputs as load the operating point clears
LOOP_ON there too. The dependence of that state on the operating point has not been examined.

## Not run

No mismatch samples were run, and the core was simulated from its schematic, not from its
extraction. The whole channel was not run at the crossings, nor were the load step, start-up and
stability benches.

## Run time

Each figure is the sum of the wall time of every run of the bench, from its run folder, with the
runs five at a time (three for the LA, driver and V-to-I benches) on the 8-core machine shared
with other work, whose load stood between 6 and 13, so the CPU minutes are less.

| Bench | Runs | Minutes |
|---|---|---|
| pump_block | 28 | 2.7 |
| la_block | 56 | 4.5 |
| driver_block | 84 | 8.0 |
| core_block | 84 | 76.8 |
| vtoi | 28 | 0.5 |
| ctrl_block | 28 | 40.1 |
