v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -360 0 0 {name=p2 lab=VSS}
C {opin.sym} 900 -400 0 0 {name=p3 lab=POR_N}
T {rc on vdd: a weak pmos charges the mim cap, release about 0.25 us into the vdd ramp at tt} -40 -480 0 0 0.30 0.30 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MPR L=8 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=rc}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VDD}
T {long l for a slow charge; its drain diode to vdd empties rc when vdd falls} 45 -320 0 0 0.20 0.20 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -120 0 0 {name=CPR model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -150 0 0 {name=l5 lab=rc}
C {lab_pin.sym} 0 -90 0 0 {name=l6 lab=VSS}
T {0.3 pF} 45 -130 0 0 0.20 0.20 {}
T {slow inverter with a snap-up pmos, so rc crosses once and then sits on vdd} 260 -480 0 0 0.30 0.30 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=MP1 L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 280 -300 0 0 {name=l8 lab=rc}
C {lab_pin.sym} 320 -270 0 1 {name=l9 lab=rcb}
C {lab_pin.sym} 320 -300 0 1 {name=l10 lab=VDD}
T {long l keeps the crossing current small} 345 -320 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -150 0 0 {name=MN1 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -180 0 1 {name=l11 lab=rcb}
C {lab_pin.sym} 280 -150 0 0 {name=l12 lab=rc}
C {lab_pin.sym} 320 -120 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 320 -150 0 1 {name=l14 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPF L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 280 0 0 0 {name=l16 lab=rcb}
C {lab_pin.sym} 320 30 0 1 {name=l17 lab=rc}
C {lab_pin.sym} 320 0 0 1 {name=l18 lab=VDD}
T {snap-up, far stronger than mpr} 345 -20 0 0 0.20 0.20 {}
T {output buffer} 600 -480 0 0 0.30 0.30 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 -300 0 0 {name=MP2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -330 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 620 -300 0 0 {name=l20 lab=rcb}
C {lab_pin.sym} 660 -270 0 1 {name=l21 lab=POR_N}
C {lab_pin.sym} 660 -300 0 1 {name=l22 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 640 -150 0 0 {name=MN2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -180 0 1 {name=l23 lab=POR_N}
C {lab_pin.sym} 620 -150 0 0 {name=l24 lab=rcb}
C {lab_pin.sym} 660 -120 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 660 -150 0 1 {name=l26 lab=VSS}
