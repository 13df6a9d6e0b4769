SALTO crossings: salto_la and salto_coupler, driver pair gates as load

.param ui={1/bitrate} tdata=2n tedge=125p amp=100m

vdd vdd 0 {vdd}
vddp vddp 0 {vddp}
vdrv vdrv 0 3.8

* salto_bias stand-in
iref 0 nbias 50u
xmbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* data from 50 ohm a side with 100 ps edges (10 to 90%)
* 1010, then prbs7 from its run of seven ones
* amp is the pp difference at the terminated pins
vsp sp 0 dc 0 ac 1 pwl(
+ 0 0 {tdata-tedge/2} 0 {tdata+tedge/2} {amp/2} {tdata+1*ui-tedge/2} {amp/2}
+ {tdata+1*ui+tedge/2} {-amp/2} {tdata+2*ui-tedge/2} {-amp/2} {tdata+2*ui+tedge/2} {amp/2} {tdata+3*ui-tedge/2} {amp/2}
+ {tdata+3*ui+tedge/2} {-amp/2} {tdata+4*ui-tedge/2} {-amp/2} {tdata+4*ui+tedge/2} {amp/2} {tdata+11*ui-tedge/2} {amp/2}
+ {tdata+11*ui+tedge/2} {-amp/2} {tdata+17*ui-tedge/2} {-amp/2} {tdata+17*ui+tedge/2} {amp/2} {tdata+18*ui-tedge/2} {amp/2}
+ {tdata+18*ui+tedge/2} {-amp/2} {tdata+23*ui-tedge/2} {-amp/2} {tdata+23*ui+tedge/2} {amp/2} {tdata+25*ui-tedge/2} {amp/2}
+ {tdata+25*ui+tedge/2} {-amp/2} {tdata+29*ui-tedge/2} {-amp/2} {tdata+29*ui+tedge/2} {amp/2} {tdata+30*ui-tedge/2} {amp/2}
+ {tdata+30*ui+tedge/2} {-amp/2} {tdata+31*ui-tedge/2} {-amp/2} {tdata+31*ui+tedge/2} {amp/2} {tdata+32*ui-tedge/2} {amp/2}
+ {tdata+32*ui+tedge/2} {-amp/2} {tdata+35*ui-tedge/2} {-amp/2} {tdata+35*ui+tedge/2} {amp/2} {tdata+39*ui-tedge/2} {amp/2}
+ {tdata+39*ui+tedge/2} {-amp/2} {tdata+41*ui-tedge/2} {-amp/2} {tdata+41*ui+tedge/2} {amp/2} {tdata+42*ui-tedge/2} {amp/2}
+ {tdata+42*ui+tedge/2} {-amp/2} {tdata+45*ui-tedge/2} {-amp/2} {tdata+45*ui+tedge/2} {amp/2} {tdata+46*ui-tedge/2} {amp/2}
+ {tdata+46*ui+tedge/2} {-amp/2} {tdata+47*ui-tedge/2} {-amp/2} {tdata+47*ui+tedge/2} {amp/2} {tdata+49*ui-tedge/2} {amp/2}
+ {tdata+49*ui+tedge/2} {-amp/2} {tdata+51*ui-tedge/2} {-amp/2} {tdata+51*ui+tedge/2} {amp/2})
vsn sn 0 dc 0 ac -1 pwl(
+ 0 0 {tdata-tedge/2} 0 {tdata+tedge/2} {-amp/2} {tdata+1*ui-tedge/2} {-amp/2}
+ {tdata+1*ui+tedge/2} {amp/2} {tdata+2*ui-tedge/2} {amp/2} {tdata+2*ui+tedge/2} {-amp/2} {tdata+3*ui-tedge/2} {-amp/2}
+ {tdata+3*ui+tedge/2} {amp/2} {tdata+4*ui-tedge/2} {amp/2} {tdata+4*ui+tedge/2} {-amp/2} {tdata+11*ui-tedge/2} {-amp/2}
+ {tdata+11*ui+tedge/2} {amp/2} {tdata+17*ui-tedge/2} {amp/2} {tdata+17*ui+tedge/2} {-amp/2} {tdata+18*ui-tedge/2} {-amp/2}
+ {tdata+18*ui+tedge/2} {amp/2} {tdata+23*ui-tedge/2} {amp/2} {tdata+23*ui+tedge/2} {-amp/2} {tdata+25*ui-tedge/2} {-amp/2}
+ {tdata+25*ui+tedge/2} {amp/2} {tdata+29*ui-tedge/2} {amp/2} {tdata+29*ui+tedge/2} {-amp/2} {tdata+30*ui-tedge/2} {-amp/2}
+ {tdata+30*ui+tedge/2} {amp/2} {tdata+31*ui-tedge/2} {amp/2} {tdata+31*ui+tedge/2} {-amp/2} {tdata+32*ui-tedge/2} {-amp/2}
+ {tdata+32*ui+tedge/2} {amp/2} {tdata+35*ui-tedge/2} {amp/2} {tdata+35*ui+tedge/2} {-amp/2} {tdata+39*ui-tedge/2} {-amp/2}
+ {tdata+39*ui+tedge/2} {amp/2} {tdata+41*ui-tedge/2} {amp/2} {tdata+41*ui+tedge/2} {-amp/2} {tdata+42*ui-tedge/2} {-amp/2}
+ {tdata+42*ui+tedge/2} {amp/2} {tdata+45*ui-tedge/2} {amp/2} {tdata+45*ui+tedge/2} {-amp/2} {tdata+46*ui-tedge/2} {-amp/2}
+ {tdata+46*ui+tedge/2} {amp/2} {tdata+47*ui-tedge/2} {amp/2} {tdata+47*ui+tedge/2} {-amp/2} {tdata+49*ui-tedge/2} {-amp/2}
+ {tdata+49*ui+tedge/2} {amp/2} {tdata+51*ui-tedge/2} {amp/2} {tdata+51*ui+tedge/2} {-amp/2})
rsp sp bp 50
rsn sn bn 50
cbp bp inp 100n
cbn bn inn 100n

xla vdd 0 inp inn outp outn nbias salto_la
xcoupler vddp 0 outp outn gp gn salto_coupler

* driver pair stand-in
xmpairp dp gn tail 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=720 nf=24 ad=104.4 as=113.1 pd=726.96 ps=787.54 nrd=4.03e-4 nrs=4.03e-4 sa=0 sb=0 sd=0 mult=1 m=1
xmpairn dn gp tail 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=720 nf=24 ad=104.4 as=113.1 pd=726.96 ps=787.54 nrd=4.03e-4 nrs=4.03e-4 sa=0 sb=0 sd=0 mult=1 m=1
rdp vdrv dp 50
rdn vdrv dn 50
itail tail 0 6m

* bench constants for the measures
vui ui 0 {ui}
vtdata tdata 0 {tdata}

.control
set num_threads=1
save inp inn outp outn gp gn vdd#branch ui tdata

op
let vdd_ma_op = -1000*i(vdd)
let gate_cm_op = (v(gp)+v(gn))/2
let la_out_cm_op = (v(outp)+v(outn))/2
let gate_offset_mv = 1000*(v(gp)-v(gn))
print vdd_ma_op gate_cm_op la_out_cm_op gate_offset_mv
let ui = v(ui)
let tdata = v(tdata)
let tstop = tdata+52*ui+1n
set ui = $&ui
set tdata = $&tdata
set tstop = $&tstop

* small signal
ac dec 40 1k 10g
let la_db = vdb(outp,outn)-vdb(inp,inn)
let gate_db = vdb(gp,gn)-vdb(inp,inn)
let coupler_db = vdb(gp,gn)-vdb(outp,outn)
meas ac la_gain_db find la_db at=10meg
meas ac la_peak_db max la_db from=10meg to=10g
meas ac gate_gain_db find gate_db at=10meg
meas ac coupler_loss_db find coupler_db at=10meg
let la_ref = la_gain_db-3
let gate_ref = gate_gain_db-3
let coupler_ref = coupler_loss_db-3
meas ac la_bw_hz when la_db=la_ref fall=last
meas ac gate_bw_hz when gate_db=gate_ref fall=last
meas ac coupler_corner_hz when coupler_db=coupler_ref rise=1
print la_gain_db la_peak_db la_bw_hz gate_gain_db gate_bw_hz coupler_loss_db coupler_corner_hz

* data
tran 1p $tstop 0 5p
let ui = $ui
let tstart = $tdata+0.5*ui
let tend = $tdata+52*ui
let vgate = v(gp)-v(gn)
let vin = v(inp)-v(inn)
meas tran in_max max vin from=$&tstart to=$&tend
meas tran in_min min vin from=$&tstart to=$&tend
meas tran gate_max max vgate from=$&tstart to=$&tend
meas tran gate_min min vgate from=$&tstart to=$&tend
meas tran vdd_avg avg vdd#branch from=$&tstart to=$&tend
let gate_cm = (v(gp)+v(gn))/2
meas tran gate_cm_avg avg gate_cm from=$&tstart to=$&tend
let in_pp_mv = 1000*(in_max-in_min)
let gate_pp_v = gate_max-gate_min
let vdd_ma = -1000*vdd_avg

* crossings of the gate difference against the first rising one
let tref = -1
meas tran tref when vgate=0 rise=1 td=$&tstart
let phase = vector(80)*0
let slope = vector(80)*0
let n = 0
let k = 1
while k < 40
  let tc = -1
  meas tran tc when vgate=0 rise=$&k td=$&tstart
  if tc > 0
    let phase[n] = tc-tref-ui*floor((tc-tref)/ui+0.5)
    let slope[n] = 1
    let n = n+1
  end
  let tc = -1
  meas tran tc when vgate=0 fall=$&k td=$&tstart
  if tc > 0
    let phase[n] = tc-tref-ui*floor((tc-tref)/ui+0.5)
    let slope[n] = -1
    let n = n+1
  end
  let k = k+1
end
let rises = 0
let falls = 0
let sum_rise = 0
let sum_fall = 0
let ph_max = -1
let ph_min = 1
let k = 0
while k < n
  if slope[k] > 0
    let sum_rise = sum_rise+phase[k]
    let rises = rises+1
  else
    let sum_fall = sum_fall+phase[k]
    let falls = falls+1
  end
  if phase[k] > ph_max
    let ph_max = phase[k]
  end
  if phase[k] < ph_min
    let ph_min = phase[k]
  end
  let k = k+1
end
let crossings = n
let dj_ps = 1e12*(ph_max-ph_min)
let dcd_ps = 1e12*(sum_fall/falls-sum_rise/rises)

* vertical eye at the gates, sampled half a bit after the mean crossing
let tsample = tref+(sum_rise+sum_fall)/n+0.5*ui
let eye_low_one = 10
let eye_high_zero = -10
let k = 0
while tsample+k*ui < tend
  let tk = tsample+k*ui
  meas tran vk find vgate at=$&tk
  if vk > 0
    if vk < eye_low_one
      let eye_low_one = vk
    end
  else
    if vk > eye_high_zero
      let eye_high_zero = vk
    end
  end
  let k = k+1
end
let eye_v = eye_low_one-eye_high_zero

print in_pp_mv gate_pp_v eye_v vdd_ma gate_cm_avg crossings dj_ps dcd_ps
.endc
.end
