SALTO channel: PRBS7 into the LA, eye at the VCSEL junction
.include spice/salto_core.spice
.include spice/salto_channel.spice
.include benches/vcsel.spice
.include benches/pins.inc
.include build/stim/prbs7.inc

* the channel starts settled with the data at its mean level through the operating point;
* the window opens at the first pattern period after the lead
* the review repeats the run with its window 2 us later (later=2u)
.param later=0
.param tdata=10n lead={0.6u + later} ui={1/bitrate}
.param twindow={tdata+lead}
.param tstop={tdata + (ceil(lead*bitrate/127)+2)*127/bitrate + 10n}
.param ten=1n en_at_start=1 itot_a=20 itot_b=20 imod_a=24 imod_b=24 tcode=1

* data from 50 ohm a side through the board's coupling caps
rdatap datap inp_board 50
rdatan datan inn_board 50
cboardp inp_board INP 100n
cboardn inn_board INN 100n

xchannel VDD VDDP 0 INP INN CLK EN VREF IREF
+ ITOT0 ITOT1 ITOT2 ITOT3 ITOT4 IMOD0 IMOD1 IMOD2 IMOD3 IMOD4 OUT VDDOD salto_channel

* deck timing for the post script
vtiming_tdata timing_tdata 0 {tdata}
vtiming_ui timing_ui 0 {ui}
vtiming_twindow timing_twindow 0 {twindow}
vtiming_vdd timing_vdd 0 {vdd}
vtiming_vddp timing_vddp 0 {vddp}

* settled start, with each corner's levels from a 2.6 us channel run at VF 2.8 V and 1 Gb/s
* (schematic). With PRBS data the mean anode sits 3 to 10 mV higher, and the pump drops 8 to
* 43 mV less, than with the loop deck's square wave.
.param vsense={vf - by_corner(0.015, 0.015, 0.023, 0.0095)} iload=8.5m vc_floor=0.6
.param rout={by_corner(64.0, 53.2, 61.5, 69.8)} vg_drop={by_corner(2.431, 2.593, 2.680, 2.208)}
.param delta_v={by_corner(0.9937, 0.9945, 0.9956, 0.9872)} o1_level={by_corner(1.776, 1.4105, 1.5065, 2.066)}
.include benches/levels.inc
.ic v(xchannel.xcore.xfeedback.fb)={ksense*vsense}
.ic v(VDDOD)={vddod_level} v(xchannel.xcore.vc)={vc_level} v(xchannel.xcore.vg)={vg_level}
.ic v(xchannel.xcore.xfeedback.o1)={o1_level} v(xchannel.xcore.xfeedback.cz)={o1_level}
.ic v(xchannel.xcore.xpump.t1)={vddod_level} v(xchannel.xcore.xpump.t2)={vc_level}
* the lost-clock detector as it runs, as in the settled start of the loop decks
.ic v(xchannel.xcore.xpump.dta)=0 v(xchannel.xcore.xpump.dtb)=0 v(xchannel.xcore.xpump.run)={vdd}
.ic v(xchannel.xcore.xpump.runb)=0 v(xchannel.xcore.xpump.hla)=0 v(xchannel.xcore.xpump.hold)={vddod_level}
.ic v(xchannel.xctrl.xen_meta.a_1108_47#)={vdd} v(xchannel.xctrl.xen_meta.a_1283_21#)=0
.ic v(xchannel.xctrl.xen_sync.a_1108_47#)={vdd} v(xchannel.xctrl.xen_sync.a_1283_21#)=0
.ic v(xchannel.xctrl.xloop_on.a_1108_47#)={vdd} v(xchannel.xctrl.xloop_on.a_1283_21#)=0
.ic v(xchannel.xctrl.xcount_0.a_1108_47#)={vdd} v(xchannel.xctrl.xcount_0.a_1283_21#)=0
.ic v(xchannel.xctrl.xcount_1.a_1108_47#)={vdd} v(xchannel.xctrl.xcount_1.a_1283_21#)=0
.ic v(xchannel.xctrl.xcount_2.a_1108_47#)={vdd} v(xchannel.xctrl.xcount_2.a_1283_21#)=0
.ic v(xchannel.xctrl.xcount_3.a_1108_47#)={vdd} v(xchannel.xctrl.xcount_3.a_1283_21#)=0

.tran 0.1n {tstop} {twindow-0.3u} 1n

.control
set num_threads=1
* the corner's levels need the temperature
save thermometer
tran 0.1n 1n
let celsius = v(thermometer)[0]
if celsius lt 0
  alterparam cold=1
  reset
end
save VDDOD v.xvcsel.vjunc#branch vvdd#branch vvddp#branch
save timing_tdata timing_ui timing_twindow timing_vdd timing_vddp
run
echo > timing.txt
foreach name tdata ui twindow vdd vddp
  let value = v(timing_$name)[0]
  echo "$name $&value" >> timing.txt
end
let ijunc = i(v.xvcsel.vjunc)
let vddod = v(VDDOD)
let ivdd = -i(vvdd)
let ivddp = -i(vvddp)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata wave.txt ijunc vddod ivdd ivddp
.endc
.end
