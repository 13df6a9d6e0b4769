SALTO review: pump clock stopped for 1 us while enabled, then restarted
.include spice/salto_core.spice
.include benches/vcsel.spice
.include benches/codes.inc
.include benches/tx.inc

.param itot_a=20 itot_b=20 imod_a=24 imod_b=24 tcode=1
.param cycles=50 gap=1u tstop=3.5u

vvdd VDD 0 {vdd}
vvddp VDDP 0 {vddp}
ven en_source 0 {vdd}
ren en_source EN 50

* the first source gives its cycles and stops low, the second resumes in phase after the gap
vclk clk_source clk_resume pulse(0 {vdd} 5n 0.1n 0.1n 4.9n 10n {cycles})
vclk_resume clk_resume 0 pulse(0 {vdd} {cycles*10n+gap+5n} 0.1n 0.1n 4.9n 10n)
rclk clk_source CLK 50

xvcsel OUT 0 salto_vcsel vf={vf}

* data idle, so the VCSEL carries 5 mA at vf
.param gate_diff=0
.include benches/gates.inc

.param vsense={vf} iload=8.5m rout=63 vc_floor=0.6 vg_drop=2.356 delta_v=1.0 o1_level=1.777
.include benches/settled.inc

.option klu
.tran 0.1n {tstop} 0 1n

.control
set num_threads=1
save VDDOD VDDP xcore.vc xcore.xpump.t1 xcore.xpump.t2 xcore.xpump.w1 xcore.xpump.w2 xcore.xpump.wh xcore.xpump.b1 xcore.xpump.b2 xcore.xpump.ina xcore.xpump.inb xcore.xpump.lsa xcore.xpump.lsb
run
let vddod = v(VDDOD)
let vddp = v(VDDP)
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
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata wave.txt vddod vddp vc top1 top2 well1 well2 wellh bottom1 bottom2 ina inb lsa lsb
.endc
.end
