* channel after the limiting amplifier, wired as in salto_channel, for the loop-level decks
* expects the LA's outputs on lap and lan

xbias VDD VDDP 0 IREF EN nbias nbdrv ibota salto_bias
xcoupler VDDP 0 lap lan gatep gaten salto_coupler
xdriver VDDOD VDD 0 gatep gaten OUT nbdrv
+ ITOT0 ITOT1 ITOT2 ITOT3 ITOT4 IMOD0 IMOD1 IMOD2 IMOD3 IMOD4 iflr salto_driver
xctrl VDD 0 CLK EN clkp loop_on salto_ctrl
xcore VDDP VDD 0 clkp EN loop_on VREF ibota OUT VDDOD iflr salto_core

* stand-in for the LA's last stage, from its load resistors, about 0.8 V pp differential
.param la_cm={vdd-0.3} la_swing=0.2 la_r=100
rlap la_sourcep lap {la_r}
rlan la_sourcen lan {la_r}
