SALTO loop: coupler, driver, core, bias and ctrl, rail against VF
.include spice/salto_core.spice
.include benches/vcsel.spice
.include benches/pins.inc
.include benches/tx.inc

* 100 MHz square wave into the coupler from 10 ns; the loop starts settled, and the window
* opens once the 10 ns average of VDDOD has been quiet for 0.2 us. Below VF 2.5 V the loop
* runs near the VC floor's handover, where the start's levels fit less well, so it opens later.
* the review repeats the run with its window 2 us later (later=2u). With the kit's mismatch the
* static error moves the settled rail up to 50 mV from the start's level, so sampled runs open
* their window 0.5 us later.
.param later=0
.param tdata=10n lead={(vf < 2.5 ? 0.8u : 0.6u) + (MC_MM_SWITCH > 0 ? 0.5u : 0) + later} ui=1n span=0.2u
.param twindow={tdata+lead}
.param tstop={twindow+span}
.param ten=1n en_at_start=1 itot_a=20 itot_b=20 imod_a=24 imod_b=24 tcode=1

* the LA's last stage: its 72 ohm loads and 1.0 V pp differential, at its mean level
* through the operating point
.param la_cm={vdd-0.25} la_swing=0.25 la_r=72
.param la_high={la_cm+la_swing} la_low={la_cm-la_swing}
vlap la_sourcep 0 pwl(0 {la_cm} {tdata} {la_cm} {tdata+0.1n} {la_high} {tdata+5n} {la_high}
+ {tdata+5.1n} {la_low} {tdata+10n} {la_low} {tdata+10.1n} {la_high}) r={tdata+0.1n}
vlan la_sourcen 0 pwl(0 {la_cm} {tdata} {la_cm} {tdata+0.1n} {la_low} {tdata+5n} {la_low}
+ {tdata+5.1n} {la_high} {tdata+10n} {la_high} {tdata+10.1n} {la_low}) r={tdata+0.1n}
rlap la_sourcep lap {la_r}
rlan la_sourcen lan {la_r}
xcoupler VDDP 0 lap lan gatep gaten salto_coupler

* simulator current probes: the rail's load and the core's pump supply
.probe i(xdriver,1)
.probe i(xcore,1)

vtiming_tdata timing_tdata 0 {tdata}
vtiming_ui timing_ui 0 {ui}
vtiming_twindow timing_twindow 0 {twindow}
vtiming_tstop timing_tstop 0 {tstop}
vtiming_vf timing_vf 0 {vf}
vtiming_vddp timing_vddp 0 {vddp}

* settled start at 8.5 mA, with each corner's levels from a 3.2 us loop run at VF 2.8 V
* (schematic). With data the mean anode lies below vf by the diode's average over the two
* levels and by the ITOT mirror's shortfall, which grows at ss.
.param vsense={vf - by_corner(0.0185, 0.0253, 0.0261, 0.0153)} iload=8.5m vc_floor=0.6
.param rout={by_corner(66.5, 54.6, 62.4, 74.9)}

* at VF 2.2 V the ss corners' target lies just over the VC floor, where VG stands higher than at
* VF 2.8 V (3.5 us loop runs, schematic); elsewhere below VF 2.5 V the floor holds the rail and
* vg_drop is not used
.param vg_drop={by_corner(2.425, vf < 2.5 ? 2.35 : 2.560, vf < 2.5 ? 2.255 : 2.673, 2.208)}
.param delta_v={by_corner(0.9937, 0.9945, 0.9956, 0.9772)} o1_level={by_corner(1.777, 1.410, 1.507, 2.065)}
.include benches/settled.inc

* KLU runs this deck a fifth faster; the channel deck keeps the default solver
.option klu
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
save VDDOD v.xvcsel.vjunc#branch xdriver:vddod#branch xcore:vddp#branch
save xcore.vc xcore.xpump.t1 xcore.xpump.t2 xdriver.tail xcore.xfeedback.fb
save timing_tdata timing_ui timing_twindow timing_tstop timing_vf timing_vddp
run
echo > timing.txt
foreach name tdata ui twindow tstop vf vddp
  let value = v(timing_$name)[0]
  echo "$name $&value" >> timing.txt
end
let ijunc = i(v.xvcsel.vjunc)
let vddod = v(VDDOD)
let iload = xdriver:vddod#branch
let ipump = xcore:vddp#branch
let vc = v(xcore.vc)
let top1 = v(xcore.xpump.t1)
let top2 = v(xcore.xpump.t2)
let tail = v(xdriver.tail)
let fb = v(xcore.xfeedback.fb)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata wave.txt ijunc vddod iload ipump vc top1 top2 tail fb
.endc
.end
