SALTO crossings: salto_ctrl on the kit's cells, LOOP_ON after EN

vvdd VDD 0 {vdd}
vvddp VDDP 0 {vddp}

* board clock and enable from 50 ohm with 100 ps edges; EN rises between clock edges
vclk clk_source 0 pulse(0 {vdd} 5n 0.1n 0.1n 4.9n 10n)
rclk clk_source CLK 50
ven en_source 0 pwl(0 0 32n 0 32.1n {vdd})
ren en_source EN 50

xctrl VDD 0 CLK EN clkp loop_on salto_ctrl

* next stages: the pump's clock inverter, its pass gate with the inverter behind it, and the
* feedback's release switch with its pull-up
xckap ckn clkp VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xckan ckn clkp 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xcktp ckd 0 clkp VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xcktn ckd VDD clkp 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xckcp ckb ckd VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xckcn ckb ckd 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xlow lox 0 VDDP VDDP sky130_fd_pr__pfet_g5v0d10v5 L=20 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
xlon lox loop_on 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

.tran 10p 300n 0 20p

.control
set num_threads=1
save EN clkp loop_on lox VDD
run
let half = 0.5*v(VDD)
meas tran ten when v(EN)=half rise=1
meas tran tclkp when v(clkp)=half rise=1
meas tran ton when v(loop_on)=half rise=1
meas tran loop_on_v avg v(loop_on) from=280n to=300n
meas tran lox_v avg v(lox) from=280n to=300n
let clkp_start_ns = 1e9*(tclkp - ten)
let loop_on_ns = 1e9*(ton - ten)

* clkp rising edges before loop_on rises
let release_edges = 0
let k = 1
while k < 30
  let tk = 1
  meas tran tk when v(clkp)=half rise=$&k
  if tk < ton
    let release_edges = release_edges + 1
  end
  let k = k + 1
end
print clkp_start_ns loop_on_ns release_edges loop_on_v lox_v
.endc
.end
