SALTO crossings: salto_pump switching from EN low

vp VDDP 0 {vddp}
vd VDD 0 {vdd}

* clock and enable through a standard cell's drive; EN rises 50 ns after an operating point
* with EN low, so the level shifter has to flip from where the operating point left it
vck ckin 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
rck ckin clkp 200
ven enin 0 pwl(0 0 50n 0 50.1n {vdd})
ren enin en 200

* series device fully on, so the pump charges VC to its ceiling
vvg vgin 0 0
rvg vgin vg 1k
vref vrefin 0 1.0
rref vrefin vref 1k
iflr iflr 0 50u

xpump VDDP VDD 0 clkp en vg vc VDDOD iflr vref fli salto_pump

* the floor-current output into the OTA's diode, as in salto_feedback
xfsd fli fli VDDP VDDP sky130_fd_pr__pfet_g5v0d10v5 L=1 W=2

* load of about 8.5 mA at the boosted rail
rload VDDOD 0 430

.tran 20p 200n 0 100p

.control
set num_threads=1
save v(VDDOD) v(VDDP) v(vc) v(xpump.B1) v(xpump.B2) v(xpump.lsa) v(xpump.lsb)
run
let half = 0.5*v(VDDP)
meas tran vddod_end avg v(VDDOD) from=190n to=200n
meas tran vc_end avg v(vc) from=190n to=200n
meas tran vp avg v(VDDP) from=190n to=200n
meas tran lsa_max max v(xpump.lsa) from=100n to=200n
meas tran lsa_min min v(xpump.lsa) from=100n to=200n
meas tran lsb_max max v(xpump.lsb) from=100n to=200n
meas tran lsb_min min v(xpump.lsb) from=100n to=200n
let boost_v = vddod_end - vp
let shifter_swing_v = min(lsa_max - lsa_min, lsb_max - lsb_min)

* bottom-plate rising edges in the last 100 ns, ten for a pump that runs
let b1_edges = 0
let b2_edges = 0
let k = 1
while k < 25
  let tk = 1
  meas tran tk when v(xpump.B1)=half rise=$&k
  if tk > 100n
    if tk < 200n
      let b1_edges = b1_edges + 1
    end
  end
  let tk = 1
  meas tran tk when v(xpump.B2)=half rise=$&k
  if tk > 100n
    if tk < 200n
      let b2_edges = b2_edges + 1
    end
  end
  let k = k + 1
end
let edges = min(b1_edges, b2_edges)
print edges b1_edges b2_edges boost_v shifter_swing_v vc_end vddod_end
.endc
.end
