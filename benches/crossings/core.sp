SALTO crossings: salto_pump and salto_feedback, settled regulation at 8.5 mA
.include spice/salto_core.spice

* settled levels at tt; where vf + 1 V lies above the vc floor's rest the pump boosts, and vc
* starts at the level the load needs through about 65 ohm. The window opens after 1.2 us.
.param iload=8.45m boost={vf+1.0 > vddp+0.05 ? 1 : 0}
.param vdic={boost ? vf+0.977 : vddp+0.05} vcic={boost ? max(vf+1.55-vddp, 0.62) : 0.62}
.param vgic={boost ? 0.99 : vddp-0.1} o1ic={boost ? 1.77 : 1.2}

* 19.3 is the stand-in mirror's total over its reference current at 1 V of headroom
.param kdiv={11/13} vspin={(vf-0.012)*260/261}
.param mirror_ref={iload/19.3} floor_ref={(iload-0.45m)/160}

vp vddp 0 {vddp}
vd vdd 0 {vdd}

* standard-cell outputs through their drive: enable, pump clock, loop release
ven enin 0 {vdd}
ren enin en 200
vck ckin 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
rck ckin clkp 200
vlo loin 0 {vdd}
rlo loin loop_on 200

* references
vref vrefin 0 1.0
rref vrefin vref 1k
ibota ibota 0 20u

* vcsel anode, average level
vsen senin 0 {vf-0.012}
rsen senin sense 1k

xc vddp vdd 0 clkp en loop_on vref ibota sense vddod iflr salto_core

* driver stand-in: 1:20 pmos mirror into the anode level
xmref lg lg vddod vddod sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=1
xmout vfn lg vddod vddod sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=1 m=20
vvf vfn 0 {vf}
iref lg 0 {mirror_ref}
iflr iflr 0 {floor_ref}

* reference current for the control block
vreference reference_level 0 {mirror_ref}

* settled start
.ic v(vddod)={vdic} v(xc.vc)={vcic} v(xc.vg)={vgic}
+ v(xc.xpump.T1)={vcic+vddp-0.05} v(xc.xpump.T2)={vcic-0.02}
+ v(xc.xfeedback.fb)={kdiv*vspin} v(xc.xfeedback.vrs)=1.0
+ v(xc.xfeedback.o1)={o1ic} v(xc.xfeedback.cz)={o1ic}

.tran 20p 1.5u 0 100p

.control
set num_threads=1
set nomoremode
save v(vddp) v(vddod) v(sense) v(xc.vc) v(xc.vg) v(xc.xpump.T1) v(xc.xpump.T2) i(vp) i(vvf)
save v(xc.xpump.w1) v(xc.xpump.w2) v(reference_level)
run
let dv = v(vddod) - v(sense)
meas tran dv_avg_v avg dv from=1.2u to=1.5u
meas tran dv_min_v min dv from=1.2u to=1.5u
meas tran dv_max_v max dv from=1.2u to=1.5u
meas tran vo_min min v(vddod) from=1.2u to=1.5u
meas tran vo_max max v(vddod) from=1.2u to=1.5u
meas tran vo avg v(vddod) from=1.2u to=1.5u
meas tran vc_v avg v(xc.vc) from=1.2u to=1.5u
meas tran vg_v avg v(xc.vg) from=1.2u to=1.5u
meas tran top1 min v(xc.xpump.T1) from=1.2u to=1.5u
meas tran top2 min v(xc.xpump.T2) from=1.2u to=1.5u
meas tran iout avg i(vvf) from=1.2u to=1.5u
meas tran ip avg i(vp) from=1.2u to=1.5u
meas tran vp avg v(vddp) from=1.2u to=1.5u
meas tran iref_a avg v(reference_level) from=1.2u to=1.5u
let fwd1 = v(xc.xpump.T1) - v(xc.xpump.w1)
let fwd2 = v(xc.xpump.T2) - v(xc.xpump.w2)
let fwd3 = v(vddod) - v(xc.xpump.w1)
let fwd4 = v(vddod) - v(xc.xpump.w2)
meas tran fwd1_max max fwd1 from=1.2u to=1.5u
meas tran fwd2_max max fwd2 from=1.2u to=1.5u
meas tran fwd3_max max fwd3 from=1.2u to=1.5u
meas tran fwd4_max max fwd4 from=1.2u to=1.5u

* 10 ns averages of VDDOD 0.2 us apart before the window
meas tran win1 avg v(vddod) from=0.99u to=1.0u
meas tran win2 avg v(vddod) from=1.19u to=1.2u
let ripple_mv = 1000*(vo_max - vo_min)
let top_min_v = min(top1, top2)
let load_ma = 1000*(iout + iref_a)
let pump_in_mw = -1000*ip*vp
let drift_mv = 1000*(win2 - win1)
let rout_ohm = (vc_v + vp - vo)/(load_ma/1000)
let well_fwd_v = max(max(fwd1_max, fwd2_max), max(fwd3_max, fwd4_max))
let ceiling_need_v = vc_v + vp
print ripple_mv top_min_v load_ma pump_in_mw drift_mv rout_ohm well_fwd_v ceiling_need_v
.endc
.end
