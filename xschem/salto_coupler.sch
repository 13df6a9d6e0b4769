v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -560 0 0 {name=p1 lab=VDDP}
C {iopin.sym} -300 -520 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -250 0 0 {name=p3 lab=INP}
C {ipin.sym} -300 250 0 0 {name=p4 lab=INN}
C {opin.sym} 900 -250 0 0 {name=p5 lab=OUTP}
C {opin.sym} 900 250 0 0 {name=p6 lab=OUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -250 0 0 {name=CCP model=cap_mim_m3_1 W=30 L=30 MF=9 spiceprefix=X}
C {lab_pin.sym} 0 -280 0 0 {name=l1 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 0 -220 0 0 {name=l2 sig_type=std_logic lab=INP}
T {bottom plate on the la side} -60 -205 0 0 0.25 0.25 {}
C {capa.sym} 200 -250 0 0 {name=CBP m=1 value=0.327p}
C {lab_pin.sym} 200 -280 0 0 {name=l3 sig_type=std_logic lab=INP}
C {lab_pin.sym} 200 -220 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {bottom-plate estimate, 2% of CCP} 140 -205 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 450 -330 0 0 {name=RTP W=0.69 L=229.97 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 450 -360 0 0 {name=l5 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 450 -300 0 0 {name=l6 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 430 -330 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 450 -170 0 0 {name=RBP W=0.69 L=281.32 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 450 -200 0 0 {name=l8 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 450 -140 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 430 -170 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {capa.sym} 700 -250 0 0 {name=CWP m=1 value=20f}
C {lab_pin.sym} 700 -280 0 0 {name=l11 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 700 -220 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {wire estimate} 640 -205 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 250 0 0 {name=CCN model=cap_mim_m3_1 W=30 L=30 MF=9 spiceprefix=X}
C {lab_pin.sym} 0 220 0 0 {name=l13 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 0 280 0 0 {name=l14 sig_type=std_logic lab=INN}
C {capa.sym} 200 250 0 0 {name=CBN m=1 value=0.327p}
C {lab_pin.sym} 200 220 0 0 {name=l15 sig_type=std_logic lab=INN}
C {lab_pin.sym} 200 280 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {bottom-plate estimate, 2% of CCN} 140 295 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 450 170 0 0 {name=RTN W=0.69 L=229.97 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 450 140 0 0 {name=l17 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 450 200 0 0 {name=l18 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 430 170 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 450 330 0 0 {name=RBN W=0.69 L=281.32 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 450 300 0 0 {name=l20 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 450 360 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 430 330 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {capa.sym} 700 250 0 0 {name=CWN m=1 value=20f}
C {lab_pin.sym} 700 220 0 0 {name=l23 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 700 280 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {wire estimate} 640 295 0 0 0.25 0.25 {}
T {12 x the 1.4 pf driver gate load, 16.4 pf a side} -120 -420 0 0 0.25 0.25 {}
T {0.55 vddp, 60 kohm parallel, corner near 150 khz} 380 -420 0 0 0.25 0.25 {}
