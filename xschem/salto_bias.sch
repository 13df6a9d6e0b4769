v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -250 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -250 -260 0 0 {name=p2 lab=VDDP}
C {iopin.sym} -250 -220 0 0 {name=p3 lab=VSS}
C {iopin.sym} -250 -180 0 0 {name=p4 lab=IREF}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=EN}
C {opin.sym} -250 -100 0 0 {name=p6 lab=NBIAS}
C {opin.sym} -250 -60 0 0 {name=p7 lab=NBDRV}
C {iopin.sym} -250 -20 0 0 {name=p8 lab=IBOTA}
T {reference} -20 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MDIO L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=IREF}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=VSS}
T {unit of the bias convention, 50 ua} 60 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 -230 0 0 {name=RF W=0.69 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -260 0 1 {name=l5 lab=IREF}
C {lab_pin.sym} 300 -200 0 1 {name=l6 lab=NBIAS}
C {lab_pin.sym} 280 -230 0 0 {name=l7 lab=VSS}
T {about 2k, filters nbias} 370 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -200 0 0 {name=CF model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {lab_pin.sym} 500 -230 0 1 {name=l8 lab=NBIAS}
C {lab_pin.sym} 500 -170 0 1 {name=l9 lab=VSS}
T {nbias decoupling} 570 -230 0 0 0.2 0.2 {}
T {nbdrv gate} -20 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MINP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} -20 100 0 0 {name=l11 lab=EN}
C {lab_pin.sym} 20 130 0 1 {name=l12 lab=ENB}
C {lab_pin.sym} 20 100 0 1 {name=l13 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MINN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l14 lab=ENB}
C {lab_pin.sym} -20 200 0 0 {name=l15 lab=EN}
C {lab_pin.sym} 20 230 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l17 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MPASS L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l18 lab=NBIAS}
C {lab_pin.sym} 280 100 0 0 {name=l19 lab=EN}
C {lab_pin.sym} 320 130 0 1 {name=l20 lab=NBDRV}
C {lab_pin.sym} 320 100 0 1 {name=l21 lab=VSS}
T {pass, nbdrv loads are gates only} 360 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 250 0 0 {name=MOFF L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 220 0 1 {name=l22 lab=NBDRV}
C {lab_pin.sym} 280 250 0 0 {name=l23 lab=ENB}
C {lab_pin.sym} 320 280 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 320 250 0 1 {name=l25 lab=VSS}
T {holds the driver dacs off} 360 220 0 0 0.2 0.2 {}
T {ibota sink, 20 ua} 680 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 100 0 0 {name=MBC L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l26 lab=IBOTA}
C {lab_pin.sym} 680 100 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 720 130 0 1 {name=l28 lab=ibs}
C {lab_pin.sym} 720 100 0 1 {name=l29 lab=VSS}
T {cascode, ibota sits near vddp - 1.2 v} 760 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=MBI L=0.5 W=1.76 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 170 0 1 {name=l30 lab=ibs}
C {lab_pin.sym} 680 200 0 0 {name=l31 lab=NBIAS}
C {lab_pin.sym} 720 230 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 720 200 0 1 {name=l33 lab=VSS}
T {w=1.76 gives 20 ua (narrow-width trim)} 760 230 0 0 0.2 0.2 {}
