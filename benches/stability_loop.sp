SALTO regulation loop gain: tones in series with the OTA's fa input, pump loaded by the driver
.param vf=2.8
.include @HEADER@
.include @NETLIST@
.include @PROBE@
.include @ROOT@/benches/vcsel.spice

* case, written by benches/stability.py
.param itot=@ITOT@ imod=@IMOD@ tstart=@TSTART@ tstop=@TSTOP@
.param vcsel_vf=@VCSEL@ vddod_ic=@VDDOD@ vc_ic=@VC@ vg_ic=@VG@ o1_ic=@O1@ sense_ic=@SENSE@

* tones at fa: a few mV each, the return side stays in its small-signal range while the tones
* stand well above the pump's residue in the clock average
.param @TONES@

vvdd VDD 0 {vdd}
vvddp VDDP 0 {vddp}
iiref 0 IREF dc 50u
vvref vref_source 0 1.0
rvref vref_source VREF 1k

* clock from 50 ohm with 100 ps edges, enable high throughout
vclk clk_source 0 pulse(0 {vdd} 5n 0.1n 0.1n 4.9n 10n)
rclk clk_source CLK 50
ven en_source 0 {vdd}
ren en_source EN 50

* static codes through 1k
.func bit(code, index) {floor(code/2**index) - 2*floor(code/2**(index+1))}
vitot0 ITOT0 0 {vdd*bit(itot,0)}
vitot1 ITOT1 0 {vdd*bit(itot,1)}
vitot2 ITOT2 0 {vdd*bit(itot,2)}
vitot3 ITOT3 0 {vdd*bit(itot,3)}
vitot4 ITOT4 0 {vdd*bit(itot,4)}
vimod0 IMOD0 0 {vdd*bit(imod,0)}
vimod1 IMOD1 0 {vdd*bit(imod,1)}
vimod2 IMOD2 0 {vdd*bit(imod,2)}
vimod3 IMOD3 0 {vdd*bit(imod,3)}
vimod4 IMOD4 0 {vdd*bit(imod,4)}

* a zero held at the driver's gates, as the load-step bench holds it
.param gate_diff=-0.72
.include @ROOT@/benches/gates.inc

xvcsel OUT 0 salto_vcsel vf={vcsel_vf}
xbias VDD VDDP 0 IREF EN nbias nbdrv ibota salto_bias
xdriver VDDOD VDD 0 gatep gaten OUT nbdrv
+ ITOT0 ITOT1 ITOT2 ITOT3 ITOT4 IMOD0 IMOD1 IMOD2 IMOD3 IMOD4 iflr salto_driver
xctrl VDD 0 CLK EN clkp loop_on salto_ctrl
xcore VDDP VDD 0 clkp EN loop_on VREF ibota OUT VDDOD iflr salto_core

* settled start: loop levels, the pump's phase at a low clock, its lost-clock detector running,
* and the logic after release
* (en_meta, en_sync, the counter and loop_on all one; the slave latches hold with the clock low)
.ic v(VDDOD)={vddod_ic} v(xcore.vc)={vc_ic} v(xcore.vg)={vg_ic}
+ v(xcore.xpump.T1)={vc_ic+vddp-0.05} v(xcore.xpump.T2)={vc_ic-0.02}
+ v(xcore.xfeedback.fb)={sense_ic*11/13} v(xcore.xfeedback.o1)={o1_ic} v(xcore.xfeedback.cz)={o1_ic}
+ v(xcore.xpump.dta)=0 v(xcore.xpump.dtb)=0 v(xcore.xpump.run)={vdd} v(xcore.xpump.runb)=0
+ v(xcore.xpump.hla)=0 v(xcore.xpump.hold)={vddod_ic}
+ v(xctrl.xen_meta.a_1108_47#)={vdd} v(xctrl.xen_meta.a_1283_21#)=0
+ v(xctrl.xen_sync.a_1108_47#)={vdd} v(xctrl.xen_sync.a_1283_21#)=0
+ v(xctrl.xloop_on.a_1108_47#)={vdd} v(xctrl.xloop_on.a_1283_21#)=0
+ v(xctrl.xcount_0.a_1108_47#)={vdd} v(xctrl.xcount_0.a_1283_21#)=0
+ v(xctrl.xcount_1.a_1108_47#)={vdd} v(xctrl.xcount_1.a_1283_21#)=0
+ v(xctrl.xcount_2.a_1108_47#)={vdd} v(xctrl.xcount_2.a_1283_21#)=0
+ v(xctrl.xcount_3.a_1108_47#)={vdd} v(xctrl.xcount_3.a_1283_21#)=0
* the logic's outputs and the OTA's soft-start node with them: without these the operating point
* left LOOP_ON at 0.95 V and the soft start discharged, and the run began with a 0.8 V kick
.ic v(loop_on)={vdd} v(clkp)=0 v(xcore.xfeedback.lox)=0 v(xcore.xfeedback.vrs)=1.0

vtiming_tstart timing_tstart 0 {tstart}

* device bypass lets VG wander by a millivolt in 0.6 us at 8.5 mA, past the windows' drift
* limit, where without it VG holds within 0.1 mV (ss_cold, schematic, 2026-12-22)
.option klu bypass=0
.tran 0.1n {tstop} 0 1n

.control
set num_threads=1
save VDDOD OUT loop_on xcore.vc xcore.vg xcore.xfeedback.fa xcore.xfeedback.fa_gate xcore.xfeedback.o1
save timing_tstart
run
let vddod = v(VDDOD)
let loop_on = v(loop_on)
let vout = v(OUT)
let vc = v(xcore.vc)
let vg = v(xcore.vg)
let forward = v(xcore.xfeedback.fa_gate)
let returned = v(xcore.xfeedback.fa)
let o1 = v(xcore.xfeedback.o1)
let tstart = v(timing_tstart)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata loopgain_tran.txt forward returned vddod vc vg o1 vout loop_on tstart
rusage totalcputime
.endc
.end
