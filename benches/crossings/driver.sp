SALTO crossings: salto_driver and salto_bias, rail at the least headroom
.include benches/vcsel.spice

* the rail stands at the specification's least headroom above vf
.param dv=0.85

* supplies
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vddp vddp 0 {vddp}
vddod vddod 0 {vf + dv}

* headroom for the control block
vdv dv 0 {dv}

* bias, enable and codes
iiref vdd iref 50u
ven en 0 {vdd}
vt0 itot0 0 0
vt1 itot1 0 0
vt2 itot2 0 {vdd}
vt3 itot3 0 0
vt4 itot4 0 {vdd}
vm0 imod0 0 0
vm1 imod1 0 0
vm2 imod2 0 0
vm3 imod3 0 {vdd}
vm4 imod4 0 {vdd}
xbias vddb vddp 0 iref en nbias nbdrv ibota salto_bias

* feedback-side pmos diode on ibota
vdiode vddp dsrc 0
xpdiode ibota ibota dsrc dsrc sky130_fd_pr__pfet_g5v0d10v5 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* pump-side floor input
vflr flr 0 1.0

* coupler stand-in, 100 ohm per side, 8 ones, 8 zeros, 1010, three times
vcm cm 0 {0.55*vddp}
vdatp sp cm pwl(
+ 0n 0 4.95n 0 5.05n 0.18 12.95n 0.18 13.05n -0.18 20.95n -0.18 21.05n 0.18 21.95n 0.18
+ 22.05n -0.18 22.95n -0.18 23.05n 0.18 23.95n 0.18 24.05n -0.18 24.95n -0.18 25.05n 0.18 25.95n 0.18
+ 26.05n -0.18 26.95n -0.18 27.05n 0.18 27.95n 0.18 28.05n -0.18 28.95n -0.18 29.05n 0.18 36.95n 0.18
+ 37.05n -0.18 44.95n -0.18 45.05n 0.18 45.95n 0.18 46.05n -0.18 46.95n -0.18 47.05n 0.18 47.95n 0.18
+ 48.05n -0.18 48.95n -0.18 49.05n 0.18 49.95n 0.18 50.05n -0.18 50.95n -0.18 51.05n 0.18 51.95n 0.18
+ 52.05n -0.18 52.95n -0.18 53.05n 0.18 60.95n 0.18 61.05n -0.18 68.95n -0.18 69.05n 0.18 69.95n 0.18
+ 70.05n -0.18 70.95n -0.18 71.05n 0.18 71.95n 0.18 72.05n -0.18 72.95n -0.18 73.05n 0.18 73.95n 0.18
+ 74.05n -0.18 74.95n -0.18 75.05n 0.18 75.95n 0.18 76.05n -0.18
+ )
vdatn sn cm pwl(
+ 0n 0 4.95n 0 5.05n -0.18 12.95n -0.18 13.05n 0.18 20.95n 0.18 21.05n -0.18 21.95n -0.18
+ 22.05n 0.18 22.95n 0.18 23.05n -0.18 23.95n -0.18 24.05n 0.18 24.95n 0.18 25.05n -0.18 25.95n -0.18
+ 26.05n 0.18 26.95n 0.18 27.05n -0.18 27.95n -0.18 28.05n 0.18 28.95n 0.18 29.05n -0.18 36.95n -0.18
+ 37.05n 0.18 44.95n 0.18 45.05n -0.18 45.95n -0.18 46.05n 0.18 46.95n 0.18 47.05n -0.18 47.95n -0.18
+ 48.05n 0.18 48.95n 0.18 49.05n -0.18 49.95n -0.18 50.05n 0.18 50.95n 0.18 51.05n -0.18 51.95n -0.18
+ 52.05n 0.18 52.95n 0.18 53.05n -0.18 60.95n -0.18 61.05n 0.18 68.95n 0.18 69.05n -0.18 69.95n -0.18
+ 70.05n 0.18 70.95n 0.18 71.05n -0.18 71.95n -0.18 72.05n 0.18 72.95n 0.18 73.05n -0.18 73.95n -0.18
+ 74.05n 0.18 74.95n 0.18 75.05n -0.18 75.95n -0.18 76.05n 0.18
+ )
rsp sp inp 100
rsn sn inn 100

xdrv vddod vdd 0 inp inn out nbdrv itot0 itot1 itot2 itot3 itot4 imod0 imod1 imod2 imod3 imod4 flr salto_driver
xvcsel out 0 salto_vcsel vf={vf}

.control
set num_threads=1
save v(out) v(vddod) v(dv) v(xdrv.tail) v(xdrv.dummy) i(v.xvcsel.vjunc) i(vflr) i(vddb) i(vdiode) @m.xdrv.xmout.msky130_fd_pr__pfet_g5v0d10v5[id]
tran 10p 77n 0 10p

* settled ones 58.5 to 60.9 ns, zeros 66.5 to 68.9 ns
let ij = i(v.xvcsel.vjunc)*1000
meas tran one avg ij from=58.5n to=60.9n
meas tran zero avg ij from=66.5n to=68.9n
let itot = @m.xdrv.xmout.msky130_fd_pr__pfet_g5v0d10v5[id]*1000
meas tran itot_one_ma avg itot from=58.5n to=60.9n
meas tran itot_zero_ma avg itot from=66.5n to=68.9n
meas tran tail_min_v min v(xdrv.tail) from=53n to=77n
let head = v(vddod) - v(out)
meas tran headroom_min_v min head from=53n to=77n
let shunt_vds = v(xdrv.dummy) - v(xdrv.tail)
meas tran shunt_vds_min_v min shunt_vds from=53n to=77n
let ibias = (50u - i(vddb) + i(vdiode))*1e6
meas tran bias_ua avg ibias from=53n to=77n
let mod_ma = one - zero
let itot_err_pct = (itot_one_ma/8 - 1)*100
print mod_ma itot_err_pct

* imod at the operating point, data at its mean level
op
let imod = (@m.xdrv.xmsh.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdrv.xmdm.msky130_fd_pr__nfet_g5v0d10v5[id])*1000
let imod_err_pct = (imod/6 - 1)*100
print imod imod_err_pct

* itot at the least headroom against the nominal 1.0 V
let itot_least = @m.xdrv.xmout.msky130_fd_pr__pfet_g5v0d10v5[id]
set least = "$&itot_least"
let vnominal = v(vddod) - v(dv) + 1.0
alter vddod dc = $&vnominal
op
let itot_sag_pct = (1 - $least/@m.xdrv.xmout.msky130_fd_pr__pfet_g5v0d10v5[id])*100
print itot_sag_pct
.endc
.end
