SALTO core block bench: charge pump and feedback loop, typical corner
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/salto_pump.spice
.include ../../build/xschem/salto_feedback.spice
.include ../../spice/salto_core.spice

.param vdd=1.8 vddp=3.3 vf=2.8

* case settings, changed with alterparam between runs
.param rest=0 ten=0.3u
.param ilo=8.45m ihi=8.45m tstep=10u
.param tlost=1 tback=1
.param vdic=3.777 vcic=1.0 vgic=0.99 o1ic=1.77

* derived levels; 19.3 is the stand-in mirror's total over its reference current at 1 V of headroom
.param kdiv={11/13} vspin={(vf-0.012)*260/261}
.param tck={rest*(ten+20n)+1n} tlo={tck+160n}
.param reflo={ilo/19.3} refhi={ihi/19.3}
.param flrlo={(ilo-0.45m)/160} flrhi={(ihi-0.45m)/160}
.param icon={1-rest}

* supplies, flat or ramped from zero
vp vddp 0 pwl(0 {vddp*icon} 50n {vddp})
vd vdd 0 pwl(0 {vdd*icon} 50n {vdd})

* standard-cell outputs: en, pump clock, loop release
ven enin 0 pwl(0 {vdd*icon} {ten} {vdd*icon} {ten+100p} {vdd})
ren enin en 200
* pump clock, held low from tlost to tback in the lost-clock case
vckraw ckraw 0 pulse(0 {vdd} {tck} 100p 100p 4.9n 10n)
bck ckin 0 v = (time < {tlost} || time > {tback}) ? v(ckraw) : 0
rck ckin clkp 200
vlo loin 0 pwl(0 {vdd*icon} {tlo} {vdd*icon} {tlo+100p} {vdd})
rlo loin loop_on 200

* references
vref vrefin 0 1.0
rref vrefin vref 1k
ibota ibota 0 pwl(0 {20u*icon} {ten} {20u*icon} {ten+5n} 20u)

* vcsel anode, average level
vsen senin 0 pwl(0 {(vf-0.012)*icon} {ten} {(vf-0.012)*icon} {ten+5n} {vf-0.012})
rsen senin sense 1k

xc vddp vdd 0 clkp en loop_on vref ibota sense vddod iflr salto_core

* driver stand-in: 1:20 pmos mirror into the anode level, load steps with iflr
xmref lg lg vddod vddod sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=1
xmout vfn lg vddod vddod sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=1 m=20
vvf vfn 0 {vf}
iref lg 0 pwl(0 {reflo*icon} {ten} {reflo*icon} {ten+5n} {reflo} {tstep} {reflo} {tstep+2n} {refhi})
iflr iflr 0 pwl(0 {flrlo*icon} {ten} {flrlo*icon} {ten+5n} {flrlo} {tstep} {flrlo} {tstep+2n} {flrhi})

* pre-charge; every value is zero for the start from rest
.ic v(vddod)={vdic*icon} v(xc.vc)={vcic*icon} v(xc.vg)={vgic*icon}
+ v(xc.xpump.T1)={(vcic+vddp-0.05)*icon} v(xc.xpump.T2)={(vcic-0.02)*icon}
+ v(xc.xfeedback.fb)={kdiv*vspin*icon} v(xc.xfeedback.vrs)={1.0*icon}
+ v(xc.xfeedback.o1)={o1ic*icon} v(xc.xfeedback.cz)={o1ic*icon}

.control
set num_threads=1
set nomoremode
save v(vddp) v(vddod) v(sense) v(xc.vc) v(xc.vg) v(xc.xpump.T1) v(xc.xpump.T2) i(vp) i(vvf)
save v(xc.xpump.w1) v(xc.xpump.w2) v(xc.xpump.wh)

* (a) settled regulation at 8.5 mA
tran 20p 1.2u 0 100p
let dv = v(vddod) - v(sense)
meas tran a_dv avg dv from=0.9u to=1.2u
meas tran a_dvmin min dv from=0.9u to=1.2u
meas tran a_dvmax max dv from=0.9u to=1.2u
meas tran a_vomin min v(vddod) from=0.9u to=1.2u
meas tran a_vomax max v(vddod) from=0.9u to=1.2u
meas tran a_vo avg v(vddod) from=0.9u to=1.2u
meas tran a_vc avg v(xc.vc) from=0.9u to=1.2u
meas tran a_vg avg v(xc.vg) from=0.9u to=1.2u
meas tran a_t1 min v(xc.xpump.T1) from=0.9u to=1.2u
meas tran a_t2 min v(xc.xpump.T2) from=0.9u to=1.2u
meas tran a_iout avg i(vvf) from=0.9u to=1.2u
meas tran a_ip avg i(vp) from=0.9u to=1.2u
meas tran a_vp avg v(vddp) from=0.9u to=1.2u
let fwd1 = v(xc.xpump.T1) - v(xc.xpump.w1)
let fwd2 = v(xc.xpump.T2) - v(xc.xpump.w2)
let fwd3 = v(vddod) - v(xc.xpump.w1)
let fwd4 = v(vddod) - v(xc.xpump.w2)
meas tran a_fwd1 max fwd1 from=0.9u to=1.2u
meas tran a_fwd2 max fwd2 from=0.9u to=1.2u
meas tran a_fwd3 max fwd3 from=0.9u to=1.2u
meas tran a_fwd4 max fwd4 from=0.9u to=1.2u
meas tran a_win1 avg v(vddod) from=0.69u to=0.7u
meas tran a_win2 avg v(vddod) from=0.89u to=0.9u
let a_ripple = a_vomax - a_vomin
let a_topmin = min(a_t1, a_t2)
let a_load = a_iout + 8.45e-3/19.3
let a_pin = -a_ip*a_vp
let a_eff = 100*a_vo*a_load/a_pin
let a_drift = a_win2 - a_win1
let a_rout = (a_vc + a_vp - a_vo)/a_load
let a_wellfwd = max(max(a_fwd1, a_fwd2), max(a_fwd3, a_fwd4))
let a_ceilneed = a_vc + a_vp
print a_dv a_dvmin a_dvmax a_ripple a_vc a_vg a_topmin a_wellfwd a_load a_rout a_pin a_eff a_drift a_ceilneed
rusage totalcputime

* (b) start from rest: supplies, en, clock and loop release in sequence
alterparam rest=1
reset
tran 20p 3.3u 0 100p uic
meas tran b_peak max v(vddod)
meas tran b_t1 min v(xc.xpump.T1) from=0.3u to=3.3u
meas tran b_t2 min v(xc.xpump.T2) from=0.3u to=3.3u
meas tran b_final avg v(vddod) from=3.1u to=3.3u
meas tran b_vgfall1 when v(xc.vg)=2.8 fall=last
meas tran b_vgfall2 when v(xc.vg)=1.8 fall=last
let b_topmin = min(b_t1, b_t2)
let b_vgslew = 1e-6/(b_vgfall2 - b_vgfall1)
print b_peak b_final b_topmin b_vgslew
set bfinal = "$&b_final"
linearize v(vddod)
let ia = integ(v(vddod))
let len = length(ia)
let av = (ia[500,len-1] - ia[0,len-501])/10e-9
let ta = time[500,len-1]
let out = (abs(av - $bfinal)) gt (0.02*$bfinal)
let b_settle = 1e6*(vecmax(out*ta) - 0.3e-6)
print b_settle
rusage totalcputime

* (c) load step 2.5 to 8.5 mA
alterparam rest=0
alterparam ilo=2.45m
alterparam tstep=1.0u
alterparam vcic=0.74
alterparam vgic=1.80
reset
tran 20p 2.5u 0 100p
meas tran c_pre avg v(vddod) from=0.8u to=1.0u
meas tran c_win1 avg v(vddod) from=0.79u to=0.8u
meas tran c_win2 avg v(vddod) from=0.99u to=1.0u
meas tran c_lo avg i(vvf) from=0.8u to=1.0u
meas tran c_hi avg i(vvf) from=2.3u to=2.5u
let c_drift = c_win2 - c_win1
let c_loadlo = c_lo + 2.45e-3/19.3
let c_loadhi = c_hi + 8.45e-3/19.3
print c_pre c_drift c_loadlo c_loadhi
set cpre = "$&c_pre"
linearize v(vddod)
let ia = integ(v(vddod))
let len = length(ia)
let av = (ia[500,len-1] - ia[0,len-501])/10e-9
let ta = time[500,len-1]
let out = (abs(av - $cpre)) gt (0.02*$cpre)
let c_recover = 1e6*(vecmax(out*ta) - 1.0e-6)
let after = (ta) gt (1.0e-6)
let c_first = vecmin(av*after + $cpre*(1-after)) - $cpre
let tfirst = vecmax(ta*((av - $cpre) lt (c_first + 1e-6))*after)
let later = (ta) gt (tfirst)
let c_second = vecmax(av*later + $cpre*(1-later)) - $cpre
let c_ratio = abs(c_second/c_first)
print c_first c_second c_ratio c_recover
rusage totalcputime

* (d) vf 1.6 and 2.2 V at 8.5 mA, where the pump rests on the vc floor
alterparam ilo=8.45m
alterparam tstep=10u
alterparam vf=1.6
alterparam vdic=3.35
alterparam vcic=0.62
alterparam vgic=3.2
alterparam o1ic=1.2
reset
tran 20p 0.8u 0 100p
let dv = v(vddod) - v(sense)
meas tran d16_dv avg dv from=0.6u to=0.8u
meas tran d16_dvmin min dv from=0.6u to=0.8u
meas tran d16_vo avg v(vddod) from=0.6u to=0.8u
meas tran d16_vc avg v(xc.vc) from=0.6u to=0.8u
meas tran d16_t1 min v(xc.xpump.T1) from=0.6u to=0.8u
meas tran d16_t2 min v(xc.xpump.T2) from=0.6u to=0.8u
meas tran d16_vp avg v(vddp) from=0.6u to=0.8u
let d16_rest = d16_vo - d16_vp
let d16_topmin = min(d16_t1, d16_t2)
print d16_dv d16_dvmin d16_rest d16_vc d16_topmin
alterparam vf=2.2
reset
tran 20p 0.8u 0 100p
let dv = v(vddod) - v(sense)
meas tran d22_dv avg dv from=0.6u to=0.8u
meas tran d22_dvmin min dv from=0.6u to=0.8u
meas tran d22_vo avg v(vddod) from=0.6u to=0.8u
meas tran d22_vc avg v(xc.vc) from=0.6u to=0.8u
meas tran d22_t1 min v(xc.xpump.T1) from=0.6u to=0.8u
meas tran d22_t2 min v(xc.xpump.T2) from=0.6u to=0.8u
meas tran d22_vp avg v(vddp) from=0.6u to=0.8u
let d22_rest = d22_vo - d22_vp
let d22_topmin = min(d22_t1, d22_t2)
print d22_dv d22_dvmin d22_rest d22_vc d22_topmin
rusage totalcputime

* (f) clock lost for 1 us with en high, vf 2.8 V, 8.5 mA
alterparam vf=2.8
alterparam vdic=3.777
alterparam vcic=1.0
alterparam vgic=0.99
alterparam o1ic=1.77
alterparam tlost=0.6025u
alterparam tback=1.6025u
reset
tran 20p 2.2u 0 100p
meas tran f_before avg v(vddod) from=0.5u to=0.6u
meas tran f_held avg v(vddod) from=1.4u to=1.6u
meas tran f_vg avg v(xc.vg) from=1.4u to=1.6u
meas tran f_peak max v(vddod) from=1.6u to=2.2u
meas tran f_t1 min v(xc.xpump.T1) from=0.5u to=2.2u
meas tran f_t2 min v(xc.xpump.T2) from=0.5u to=2.2u
let fwd1 = v(xc.xpump.T1) - v(xc.xpump.w1)
let fwd2 = v(xc.xpump.T2) - v(xc.xpump.w2)
let fwd3 = v(vddod) - v(xc.xpump.w1)
let fwd4 = v(vddod) - v(xc.xpump.w2)
let fwd5 = v(vddp) - v(xc.xpump.wh)
let fwd6 = v(vddod) - v(xc.xpump.wh)
meas tran f_fwd1 max fwd1 from=0.5u to=2.2u
meas tran f_fwd2 max fwd2 from=0.5u to=2.2u
meas tran f_fwd3 max fwd3 from=0.5u to=2.2u
meas tran f_fwd4 max fwd4 from=0.5u to=2.2u
meas tran f_fwd5 max fwd5 from=0.5u to=2.2u
meas tran f_fwd6 max fwd6 from=0.5u to=2.2u
let f_topmin = min(f_t1, f_t2)
let f_wellfwd = max(max(max(f_fwd1, f_fwd2), max(f_fwd3, f_fwd4)), max(f_fwd5, f_fwd6))
print f_before f_held f_vg f_peak f_topmin f_wellfwd
rusage totalcputime

* (e) the v-to-i loop gain is the stability bench of the sign-off (benches/stability.py)
rusage totalcputime
.endc
.end
