SALTO startup: enable from rest with an 8 mA load
.include spice/salto_core.spice
.include benches/vcsel.spice
.include benches/pins.inc
.include benches/tx.inc

.param ten=0.1u tstop=8u
.param itot_a=20 itot_b=20 imod_a=24 imod_b=24 tcode=1

* data idle at the LA's common mode
vlap la_sourcep 0 {la_cm}
vlan la_sourcen 0 {la_cm}

vtiming_ten timing_ten 0 {ten}
vtiming_tstop timing_tstop 0 {tstop}

.tran 0.1n {tstop}

.control
set num_threads=1
save VDDOD xcore.xpump.top1 xcore.xpump.top2 timing_ten timing_tstop
run
echo > timing.txt
foreach name ten tstop
  let value = v(timing_$name)[0]
  echo "$name $&value" >> timing.txt
end
let vddod = v(VDDOD)
let top1 = v(xcore.xpump.top1)
let top2 = v(xcore.xpump.top2)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wave.txt vddod top1 top2
.endc
.end
