v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -700 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -660 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -300 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -200 0 0 {name=p4 lab=INN}
C {opin.sym} 2900 -300 0 0 {name=p5 lab=OUTP}
C {opin.sym} 2900 -200 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -400 400 0 0 {name=p7 lab=NBIAS}
T {input termination and common mode} -200 -620 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po.sym} -150 -420 0 0 {name=RTP W=5.73 L=2.24 model=res_high_po spiceprefix=X mult=4}
C {lab_pin.sym} -150 -450 0 0 {name=l1 sig_type=std_logic lab=INP}
C {lab_pin.sym} -150 -390 0 0 {name=l2 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -170 -420 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -150 -180 0 0 {name=RTN W=5.73 L=2.24 model=res_high_po spiceprefix=X mult=4}
C {lab_pin.sym} -150 -210 0 0 {name=l4 sig_type=std_logic lab=INN}
C {lab_pin.sym} -150 -150 0 0 {name=l5 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -170 -180 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {50 ohm a side} -210 -135 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 150 -420 0 0 {name=RCT W=0.69 L=62.49 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 150 -450 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 150 -390 0 0 {name=l8 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 130 -420 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 150 -180 0 0 {name=RCB W=0.69 L=126.09 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 150 -210 0 0 {name=l10 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 150 -150 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 130 -180 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {vcm = vdd / 1.5, 20 ua} 90 -135 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -300 0 0 {name=CCM model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {lab_pin.sym} 400 -330 0 0 {name=l13 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 400 -270 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {common-mode decoupling} 340 -255 0 0 0.25 0.25 {}
T {tail bias} -200 230 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po.sym} -150 400 0 0 {name=RNB W=0.69 L=41.29 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -150 370 0 0 {name=l15 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} -150 430 0 0 {name=l16 sig_type=std_logic lab=nbl}
C {lab_pin.sym} -170 400 0 0 {name=l17 sig_type=std_logic lab=VSS}
T {keeps tail kickback off nbias} -210 445 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 400 0 0 {name=CNB model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 150 370 0 0 {name=l18 sig_type=std_logic lab=nbl}
C {lab_pin.sym} 150 430 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {stage 1} 700 -620 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po.sym} 780 -420 0 0 {name=RL1P W=2.85 L=3.95 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 780 -450 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 -390 0 0 {name=l21 sig_type=std_logic lab=a1p}
C {lab_pin.sym} 760 -420 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1020 -420 0 0 {name=RL1N W=2.85 L=3.95 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 1020 -450 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 -390 0 0 {name=l24 sig_type=std_logic lab=a1n}
C {lab_pin.sym} 1000 -420 0 0 {name=l25 sig_type=std_logic lab=VSS}
T {297 ohm, 0.8 v drop} 960 -375 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 -200 0 0 {name=M1P L=0.25 W=480 nf=48 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -230 2 0 {name=l26 sig_type=std_logic lab=c1n}
C {lab_pin.sym} 740 -200 0 0 {name=l27 sig_type=std_logic lab=INP}
C {lab_pin.sym} 780 -170 2 0 {name=l28 sig_type=std_logic lab=t1}
C {lab_pin.sym} 780 -200 2 0 {name=l29 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -200 0 1 {name=M1N L=0.25 W=480 nf=48 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 0 {name=l30 sig_type=std_logic lab=c1p}
C {lab_pin.sym} 1060 -200 2 0 {name=l31 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1020 -170 0 0 {name=l32 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1020 -200 0 0 {name=l33 sig_type=std_logic lab=VSS}
T {wide for gm/id and offset, driven from 25 ohm, l 0.25 for gm/gds under the cascode} 760 -140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 -310 0 0 {name=MC1P L=0.15 W=80 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 -340 2 0 {name=l97 sig_type=std_logic lab=a1n}
C {lab_pin.sym} 740 -310 0 0 {name=l98 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 -280 2 0 {name=l99 sig_type=std_logic lab=c1n}
C {lab_pin.sym} 780 -310 2 0 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 -310 0 1 {name=MC1N L=0.15 W=80 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -340 0 0 {name=l101 sig_type=std_logic lab=a1p}
C {lab_pin.sym} 1060 -310 2 0 {name=l102 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 -280 0 0 {name=l103 sig_type=std_logic lab=c1p}
C {lab_pin.sym} 1020 -310 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {cascode on vdd, lvt for headroom at 1.71 v, small to keep a1 light} 860 -345 0 0 0.25 0.25 {}
C {capa.sym} 1260 -330 0 0 {name=CW1P m=1 value=10f}
C {lab_pin.sym} 1260 -360 0 0 {name=l34 sig_type=std_logic lab=a1p}
C {lab_pin.sym} 1260 -300 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {capa.sym} 1260 -170 0 0 {name=CW1N m=1 value=10f}
C {lab_pin.sym} 1260 -200 0 0 {name=l36 sig_type=std_logic lab=a1n}
C {lab_pin.sym} 1260 -140 0 0 {name=l37 sig_type=std_logic lab=VSS}
T {wire estimate} 1200 -125 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 60 0 0 {name=MT1 L=0.5 W=4 nf=1 mult=53 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 30 2 0 {name=l38 sig_type=std_logic lab=t1}
C {lab_pin.sym} 860 60 0 0 {name=l39 sig_type=std_logic lab=nbl}
C {lab_pin.sym} 900 90 2 0 {name=l40 sig_type=std_logic lab=VSS}
N 900 60 900 90 {lab=VSS}
T {53 units, 2.65 ma} 820 105 0 0 0.25 0.25 {}
T {stage 2} 1400 -620 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po.sym} 1480 -420 0 0 {name=RL2P W=2.85 L=2.01 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1480 -450 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 -390 0 0 {name=l42 sig_type=std_logic lab=a2p}
C {lab_pin.sym} 1460 -420 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1720 -420 0 0 {name=RL2N W=2.85 L=2.01 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1720 -450 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1720 -390 0 0 {name=l45 sig_type=std_logic lab=a2n}
C {lab_pin.sym} 1700 -420 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {372 ohm, 0.7 v drop} 1660 -375 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -200 0 0 {name=M2P L=0.17 W=112 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 -230 2 0 {name=l47 sig_type=std_logic lab=c2n}
C {lab_pin.sym} 1440 -200 0 0 {name=l48 sig_type=std_logic lab=a1p}
C {lab_pin.sym} 1480 -170 2 0 {name=l49 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1480 -200 2 0 {name=l50 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1740 -200 0 1 {name=M2N L=0.17 W=112 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -230 0 0 {name=l51 sig_type=std_logic lab=c2p}
C {lab_pin.sym} 1760 -200 2 0 {name=l52 sig_type=std_logic lab=a1n}
C {lab_pin.sym} 1720 -170 0 0 {name=l53 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1720 -200 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {kept small, stage 3 input loads it} 1460 -140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1460 -310 0 0 {name=MC2P L=0.15 W=60 nf=10 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 -340 2 0 {name=l105 sig_type=std_logic lab=a2n}
C {lab_pin.sym} 1440 -310 0 0 {name=l106 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 -280 2 0 {name=l107 sig_type=std_logic lab=c2n}
C {lab_pin.sym} 1480 -310 2 0 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1740 -310 0 1 {name=MC2N L=0.15 W=60 nf=10 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 -340 0 0 {name=l109 sig_type=std_logic lab=a2p}
C {lab_pin.sym} 1760 -310 2 0 {name=l110 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1720 -280 0 0 {name=l111 sig_type=std_logic lab=c2p}
C {lab_pin.sym} 1720 -310 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {cascode on vdd, lifts gain where gds is high (ff, hot)} 1560 -345 0 0 0.25 0.25 {}
C {capa.sym} 1960 -330 0 0 {name=CW2P m=1 value=10f}
C {lab_pin.sym} 1960 -360 0 0 {name=l55 sig_type=std_logic lab=a2p}
C {lab_pin.sym} 1960 -300 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {capa.sym} 1960 -170 0 0 {name=CW2N m=1 value=10f}
C {lab_pin.sym} 1960 -200 0 0 {name=l57 sig_type=std_logic lab=a2n}
C {lab_pin.sym} 1960 -140 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {wire estimate} 1900 -125 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1580 60 0 0 {name=MT2 L=0.5 W=4 nf=1 mult=40 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1600 30 2 0 {name=l59 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1560 60 0 0 {name=l60 sig_type=std_logic lab=nbl}
C {lab_pin.sym} 1600 90 2 0 {name=l61 sig_type=std_logic lab=VSS}
N 1600 60 1600 90 {lab=VSS}
T {40 units, 2 ma} 1520 105 0 0 0.25 0.25 {}
T {stage 3} 2100 -620 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po.sym} 2180 -420 0 0 {name=RL3P W=5.73 L=3.79 model=res_high_po spiceprefix=X mult=4}
C {lab_pin.sym} 2180 -450 0 0 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2180 -390 0 0 {name=l63 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2160 -420 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2420 -420 0 0 {name=RL3N W=5.73 L=3.79 model=res_high_po spiceprefix=X mult=4}
C {lab_pin.sym} 2420 -450 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2420 -390 0 0 {name=l66 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2400 -420 0 0 {name=l67 sig_type=std_logic lab=VSS}
T {72 ohm, 0.5 v swing a side} 2360 -375 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 -200 0 0 {name=M3P L=0.15 W=140 nf=28 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 -230 2 0 {name=l68 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2140 -200 0 0 {name=l69 sig_type=std_logic lab=a2p}
C {lab_pin.sym} 2180 -170 2 0 {name=l70 sig_type=std_logic lab=t3p}
C {lab_pin.sym} 2180 -200 2 0 {name=l71 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2440 -200 0 1 {name=M3N L=0.15 W=140 nf=28 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -230 0 0 {name=l72 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2460 -200 2 0 {name=l73 sig_type=std_logic lab=a2n}
C {lab_pin.sym} 2420 -170 0 0 {name=l74 sig_type=std_logic lab=t3n}
C {lab_pin.sym} 2420 -200 0 0 {name=l75 sig_type=std_logic lab=VSS}
T {switches fully on about 0.45 v in} 2160 -140 0 0 0.25 0.25 {}
C {capa.sym} 2660 -330 0 0 {name=CW3P m=1 value=20f}
C {lab_pin.sym} 2660 -360 0 0 {name=l76 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2660 -300 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {capa.sym} 2660 -170 0 0 {name=CW3N m=1 value=20f}
C {lab_pin.sym} 2660 -200 0 0 {name=l78 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2660 -140 0 0 {name=l79 sig_type=std_logic lab=VSS}
T {wire estimate} 2600 -125 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 60 0 0 {name=MT3P L=0.5 W=4 nf=1 mult=70 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 30 2 0 {name=l80 sig_type=std_logic lab=t3p}
C {lab_pin.sym} 2140 60 0 0 {name=l81 sig_type=std_logic lab=nbl}
C {lab_pin.sym} 2180 90 2 0 {name=l82 sig_type=std_logic lab=VSS}
N 2180 60 2180 90 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2440 60 0 1 {name=MT3N L=0.5 W=4 nf=1 mult=70 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 30 0 0 {name=l83 sig_type=std_logic lab=t3n}
C {lab_pin.sym} 2460 60 2 0 {name=l84 sig_type=std_logic lab=nbl}
C {lab_pin.sym} 2420 90 0 0 {name=l85 sig_type=std_logic lab=VSS}
N 2420 60 2420 90 {lab=VSS}
T {2 x 70 units, 7 ma} 2160 120 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 2300 300 0 0 {name=RS3 W=5.73 L=3.95 model=res_high_po spiceprefix=X mult=6}
C {lab_pin.sym} 2300 270 0 0 {name=l86 sig_type=std_logic lab=t3p}
C {lab_pin.sym} 2300 330 0 0 {name=l87 sig_type=std_logic lab=t3n}
C {lab_pin.sym} 2280 300 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {49 ohm, trades stage 3 gain for bandwidth} 2240 345 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 300 0 0 {name=CS3A model=cap_mim_m3_1 W=23 L=23 MF=2 spiceprefix=X}
C {lab_pin.sym} 2080 270 0 0 {name=l89 sig_type=std_logic lab=t3p}
C {lab_pin.sym} 2080 330 0 0 {name=l90 sig_type=std_logic lab=t3n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 300 0 0 {name=CS3B model=cap_mim_m3_1 W=23 L=23 MF=2 spiceprefix=X}
C {lab_pin.sym} 2520 270 0 0 {name=l91 sig_type=std_logic lab=t3n}
C {lab_pin.sym} 2520 330 0 0 {name=l92 sig_type=std_logic lab=t3p}
T {zero near 0.75 ghz, halves swapped so each tail carries one bottom plate} 2000 390 0 0 0.25 0.25 {}
C {capa.sym} 2080 520 0 0 {name=CB3A m=1 value=43f}
C {lab_pin.sym} 2080 490 0 0 {name=l93 sig_type=std_logic lab=t3n}
C {lab_pin.sym} 2080 550 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {capa.sym} 2520 520 0 0 {name=CB3B m=1 value=43f}
C {lab_pin.sym} 2520 490 0 0 {name=l95 sig_type=std_logic lab=t3p}
C {lab_pin.sym} 2520 550 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {bottom-plate estimates, 2% of CS3A and CS3B} 2000 600 0 0 0.25 0.25 {}
