* settled start for the loop-level decks: EN is high through the operating point, the logic
* has released the loop, and the rail, VC, VG, the top plates and the sense node are forced to
* their settled levels during the operating point only
* expects the .params of benches/levels.inc
.include benches/levels.inc

.ic v(xcore.xfeedback.fb)={ksense*vsense}
.ic v(VDDOD)={vddod_level} v(xcore.vc)={vc_level} v(xcore.vg)={vg_level}

* the OTA's first stage and its Miller capacitor with it, or VG kicks on release
.ic v(xcore.xfeedback.o1)={o1_level} v(xcore.xfeedback.cz)={o1_level}

* the clock is low at the start, so the first flying cap is transferring and the second charging
.ic v(xcore.xpump.t1)={vddod_level} v(xcore.xpump.t2)={vc_level}

* the lost-clock detector as it runs: at the operating point the clock stands still, and the
* detector would otherwise start tripped and hold the pump for its first 150 ns
.ic v(xcore.xpump.dta)=0 v(xcore.xpump.dtb)=0 v(xcore.xpump.run)={vdd} v(xcore.xpump.runb)=0
.ic v(xcore.xpump.hla)=0 v(xcore.xpump.hold)={vddod_level}

* slave latches of salto_ctrl: synchroniser and loop_on set, counter at 15, so every flop
* holds its state with its clock low and the counter's clock gated off
.ic v(xctrl.xen_meta.a_1108_47#)={vdd} v(xctrl.xen_meta.a_1283_21#)=0
.ic v(xctrl.xen_sync.a_1108_47#)={vdd} v(xctrl.xen_sync.a_1283_21#)=0
.ic v(xctrl.xloop_on.a_1108_47#)={vdd} v(xctrl.xloop_on.a_1283_21#)=0
.ic v(xctrl.xcount_0.a_1108_47#)={vdd} v(xctrl.xcount_0.a_1283_21#)=0
.ic v(xctrl.xcount_1.a_1108_47#)={vdd} v(xctrl.xcount_1.a_1283_21#)=0
.ic v(xctrl.xcount_2.a_1108_47#)={vdd} v(xctrl.xcount_2.a_1283_21#)=0
.ic v(xctrl.xcount_3.a_1108_47#)={vdd} v(xctrl.xcount_3.a_1283_21#)=0
