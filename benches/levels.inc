* settled levels of the rail for the decks that start regulating
* expects .param vsense (mean anode voltage), iload (pump load), rout (the pump's output
* resistance at that load), vc_floor (the VC floor, which follows the ITOT code), vg_drop
* (VDDP - VG while the OTA regulates at that load), o1_level (the OTA's first stage then)
* and delta_v (the rail's step above the sensed anode, 1.0 V less the loop's static error),
* each of them by_corner where it differs

* a parameter can't see the temperature, so the deck's control section reads the thermometer
* in a 1 ns run and sets cold before the real one; VDDP tells the other corners apart
.param cold=0
.func by_corner(tt, ss_cold, ss_hot, ff_cold) {vddp > 3.45 ? ff_cold : vddp > 3.15 ? tt : cold ? ss_cold : ss_hot}
bthermometer thermometer 0 v=temper

* the target lies delta_v above the sensed anode, and the ceiling holds VC + VDDP at
* (2 + 105/42.4) VREF, the ratio of its divider.
* Where the floor holds VC the OTA rails VG high, and where the ceiling does it rails VG low.
.param vc_ceiling={4.476-vddp}
.param vc_need={vsense+delta_v-vddp+rout*iload}
.param vc_level={min(max(vc_need, vc_floor), vc_ceiling)}
.param vddod_level={vddp+vc_level-rout*iload}
.param vg_level={vc_need < vc_floor ? vddp-0.085 : vc_need > vc_ceiling ? 0 : vddp-vg_drop}
