* salto_channel: limiting amplifier, coupler, driver, bias, control and the boosted-rail core

.subckt salto_channel VDD VDDP VSS INP INN CLK EN VREF IREF
+ ITOT0 ITOT1 ITOT2 ITOT3 ITOT4 IMOD0 IMOD1 IMOD2 IMOD3 IMOD4 OUT VDDOD

xbias VDD VDDP VSS IREF EN nbias nbdrv ibota salto_bias
xla VDD VSS INP INN lap lan nbias salto_la
xcoupler VDDP VSS lap lan gatep gaten salto_coupler
xdriver VDDOD VDD VSS gatep gaten OUT nbdrv
+ ITOT0 ITOT1 ITOT2 ITOT3 ITOT4 IMOD0 IMOD1 IMOD2 IMOD3 IMOD4 iflr salto_driver
xctrl VDD VSS CLK EN clkp loop_on salto_ctrl
xcore VDDP VDD VSS clkp EN loop_on VREF ibota OUT VDDOD iflr salto_core

.ends salto_channel
