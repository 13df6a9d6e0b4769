* channel after the coupler, wired as in salto_channel, for the loop-level decks
* expects the driver's gates on gatep and gaten

xbias VDD VDDP 0 IREF EN nbias nbdrv ibota salto_bias
xdriver VDDOD VDD 0 gatep gaten OUT nbdrv
+ ITOT0 ITOT1 ITOT2 ITOT3 ITOT4 IMOD0 IMOD1 IMOD2 IMOD3 IMOD4 iflr salto_driver
xctrl VDD 0 CLK EN clkp loop_on salto_ctrl
xcore VDDP VDD 0 clkp EN loop_on VREF ibota OUT VDDOD iflr salto_core
