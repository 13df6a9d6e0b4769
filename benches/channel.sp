SALTO channel: PRBS7 into the LA, eye at the VCSEL junction
.include spice/salto_core.spice
.include spice/salto_channel.spice
.include benches/vcsel.spice
.include benches/pins.inc
.include build/stim/prbs7.inc

* the loop settles with idle data for 2.5 us; the window opens 1 us after the data starts,
* once the sense filter has followed the shift of the average anode voltage
.param tdata=2.5u lead=1u ui={1/bitrate}
.param twindow={tdata+lead}
.param tstop={tdata + (ceil(lead*bitrate/127)+2)*127/bitrate + 10n}
.param ten=5n itot_a=20 itot_b=20 imod_a=24 imod_b=24 tcode=1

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

* pre-charge the sense filter to its settled level,
* so the idle data settle the loop, not the filter
.ic v(xchannel.xcore.xfeedback.fb)={ksense*vf}

.tran 0.1n {tstop} {twindow-0.3u} 1n

.control
set num_threads=1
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
