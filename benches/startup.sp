SALTO startup: enable from rest with an 8 mA load
.include spice/salto_core.spice
.include benches/vcsel.spice
.include benches/pins.inc
.include benches/tx.inc

.param ten=0.1u en_at_start=0 tstop=4u
.param itot_a=20 itot_b=20 imod_a=24 imod_b=24 tcode=1

* data idle: no differential at the gates
.param gate_diff=0
.include benches/gates.inc

vtiming_ten timing_ten 0 {ten}
vtiming_tstop timing_tstop 0 {tstop}
vtiming_vdd timing_vdd 0 {vdd}

* KLU runs this deck a fifth faster; the channel deck keeps the default solver
.option klu
.tran 0.1n {tstop} 0 1n

.control
set num_threads=1
save VDDOD OUT loop_on xcore.xpump.t1 xcore.xpump.t2 timing_ten timing_tstop timing_vdd
run
echo > timing.txt
foreach name ten tstop vdd
  let value = v(timing_$name)[0]
  echo "$name $&value" >> timing.txt
end
let vddod = v(VDDOD)
let top1 = v(xcore.xpump.t1)
let top2 = v(xcore.xpump.t2)
let vout = v(OUT)
let loop_on = v(loop_on)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata wave.txt vddod top1 top2 vout loop_on
.endc
.end
