SALTO review: VDDP up 1 us before VDD, EN strapped to VDD, from rest
.include spice/salto_core.spice
.include benches/vcsel.spice
.include benches/codes.inc
.include benches/tx.inc

* codes go high with VDD, as the board's straps do
.param tvddp=0.1u tvdd={tvddp+1u} ramp=0.1u tstop={tvdd+3.5u}
.param itot_a=0 itot_b=20 imod_a=0 imod_b=24 tcode={tvdd}

vvddp VDDP 0 pwl(0 0 {tvddp} 0 {tvddp+ramp} {vddp})
vvdd VDD 0 pwl(0 0 {tvdd} 0 {tvdd+ramp} {vdd})
ren VDD EN 50

* the board's clock buffer runs from VDD, so the clock starts once VDD is up
vclk clk_source 0 pulse(0 {vdd} {tvdd+ramp+5n} 0.1n 0.1n 4.9n 10n)
rclk clk_source CLK 50

xvcsel OUT 0 salto_vcsel vf={vf}

* data idle
.param gate_diff=0
.include benches/gates.inc

.option klu
.tran 0.1n {tstop} 0 1n

.control
set num_threads=1
save VDDOD VDDP VDD xcore.vc xcore.xpump.t1 xcore.xpump.t2 xcore.xpump.w1 xcore.xpump.w2 xcore.xpump.wh xcore.xpump.b1 xcore.xpump.b2 xcore.xpump.ina xcore.xpump.inb xcore.xpump.lsa xcore.xpump.lsb xcore.xpump.hold xcore.vg clkp loop_on
run
let vddod = v(VDDOD)
let vddp = v(VDDP)
let vdd = v(VDD)
let vc = v(xcore.vc)
let top1 = v(xcore.xpump.t1)
let top2 = v(xcore.xpump.t2)
let well1 = v(xcore.xpump.w1)
let well2 = v(xcore.xpump.w2)
let wellh = v(xcore.xpump.wh)
let bottom1 = v(xcore.xpump.b1)
let bottom2 = v(xcore.xpump.b2)
let ina = v(xcore.xpump.ina)
let inb = v(xcore.xpump.inb)
let lsa = v(xcore.xpump.lsa)
let lsb = v(xcore.xpump.lsb)
let hold = v(xcore.xpump.hold)
let vg = v(xcore.vg)
let clkp = v(clkp)
let loop_on = v(loop_on)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata wave.txt vddod vddp vdd vc top1 top2 well1 well2 wellh bottom1 bottom2 ina inb lsa lsb hold vg clkp loop_on
.endc
.end
