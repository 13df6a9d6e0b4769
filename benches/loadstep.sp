SALTO load step: ITOT 5 to 20 and IMOD 0 to 24 together, data held at zero
.include spice/salto_core.spice
.include benches/vcsel.spice
.include benches/pins.inc
.include benches/tx.inc

* the VCSEL carries 2 mA before and after, while the pump load steps 2.5 to 8.5 mA
.param ten=1n en_at_start=1 tstep=1.0u tstop={tstep+2.3u}
.param itot_a=5 itot_b=20 imod_a=0 imod_b=24 tcode={tstep}

* a zero held: INN above INP by the 0.72 V that the coupler delivers
.param gate_diff=-0.72
.include benches/gates.inc

vtiming_tstep timing_tstep 0 {tstep}
vtiming_tstop timing_tstop 0 {tstop}

* settled start at 2.5 mA, with the anode of the bench VCSEL at 2 mA. The VC floor follows
* ITOT code 5 down to about 0.25 V, below what the loop needs, and the pump's output resistance
* is lower at the light load. At VDDP 3.6 V the pump drops 0.36 V at this load, so the loop
* regulates with VC near 0.37 V and VG near 2.18 V (ff_cold, schematic).
.param vsense={vf - 5m*50 + 2*0.02585*ln(2/5) + 2m*50}
.param iload=2.5m delta_v=1.0 o1_level={by_corner(1.766, 1.388, 1.469, 2.057)} rout={by_corner(35, 35, 35, 142)} vc_floor=0.25 vg_drop={by_corner(1.75, 1.75, 1.75, 1.42)}
.include benches/settled.inc

* KLU runs this deck a fifth faster; the channel deck keeps the default solver
.option klu
.tran 0.1n {tstop} {tstep-0.5u} 1n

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
save VDDOD OUT timing_tstep timing_tstop
run
echo > timing.txt
foreach name tstep tstop
  let value = v(timing_$name)[0]
  echo "$name $&value" >> timing.txt
end
let vddod = v(VDDOD)
let vout = v(OUT)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata wave.txt vddod vout
.endc
.end
