SALTO review: open VCSEL from a settled start, so the driver pulls the anode up to the rail
.include spice/salto_core.spice
.include benches/codes.inc
.include benches/tx.inc

.param itot_a=20 itot_b=20 imod_a=24 imod_b=24 tcode=1 tstop=3u

vvdd VDD 0 {vdd}
vvddp VDDP 0 {vddp}
ven en_source 0 {vdd}
ren en_source EN 50
vclk clk_source 0 pulse(0 {vdd} 5n 0.1n 0.1n 4.9n 10n)
rclk clk_source CLK 50

* the bond wire is open: only the pad's 0.3 pF stays on OUT
cpad OUT 0 0.3p

* data idle
.param gate_diff=0
.include benches/gates.inc

* settled as with the VCSEL at 5 mA, which is the state the bond wire breaks from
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
