v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -1400 0 0 {name=p1 lab=VDDP}
C {iopin.sym} -400 -1360 0 0 {name=p2 lab=VDD}
C {iopin.sym} -400 -1320 0 0 {name=p3 lab=VSS}
C {ipin.sym} -400 -1280 0 0 {name=p4 lab=CLKP}
C {ipin.sym} -400 -1240 0 0 {name=p5 lab=EN}
C {iopin.sym} -400 -1200 0 0 {name=p6 lab=VG}
C {iopin.sym} -400 -1160 0 0 {name=p7 lab=VC}
C {iopin.sym} -400 -1120 0 0 {name=p8 lab=VDDOD}
C {iopin.sym} -400 -1080 0 0 {name=p9 lab=IFLR}
C {ipin.sym} -400 -1040 0 0 {name=p10 lab=VREF}
C {iopin.sym} -400 -1000 0 0 {name=p11 lab=FLI}
T {clock input, level shift to vddp} -40 -1480 0 0 0.30 0.30 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1400 0 0 {name=MCKAP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -1430 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} -20 -1400 0 0 {name=l11 lab=CLKP}
C {lab_pin.sym} 20 -1370 0 1 {name=l12 lab=ckn}
C {lab_pin.sym} 20 -1400 0 1 {name=l13 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1280 0 0 {name=MCKAN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -1310 0 1 {name=l14 lab=ckn}
C {lab_pin.sym} -20 -1280 0 0 {name=l15 lab=CLKP}
C {lab_pin.sym} 20 -1250 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 20 -1280 0 1 {name=l17 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 220 -1400 0 0 {name=MCKBP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 -1430 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 200 -1400 0 0 {name=l19 lab=ckn}
C {lab_pin.sym} 240 -1370 0 1 {name=l20 lab=ck}
C {lab_pin.sym} 240 -1400 0 1 {name=l21 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 220 -1280 0 0 {name=MCKBN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 -1310 0 1 {name=l22 lab=ck}
C {lab_pin.sym} 200 -1280 0 0 {name=l23 lab=ckn}
C {lab_pin.sym} 240 -1250 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 240 -1280 0 1 {name=l25 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 480 -1400 0 0 {name=MLSAP L=0.5 W=9 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 500 -1430 0 1 {name=l26 lab=VDDP}
C {lab_pin.sym} 460 -1400 0 0 {name=l27 lab=lsb}
C {lab_pin.sym} 500 -1370 0 1 {name=l28 lab=lsa}
C {lab_pin.sym} 500 -1400 0 1 {name=l29 lab=VDDP}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -1400 0 0 {name=MLSBP L=0.5 W=9 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 -1430 0 1 {name=l30 lab=VDDP}
C {lab_pin.sym} 680 -1400 0 0 {name=l31 lab=lsa}
C {lab_pin.sym} 720 -1370 0 1 {name=l32 lab=lsb}
C {lab_pin.sym} 720 -1400 0 1 {name=l33 lab=VDDP}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 480 -1280 0 0 {name=MLSAN L=0.5 W=8 nf=1 mult=3 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 500 -1310 0 1 {name=l34 lab=lsa}
C {lab_pin.sym} 460 -1280 0 0 {name=l35 lab=ck}
C {lab_pin.sym} 500 -1250 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 500 -1280 0 1 {name=l37 lab=VSS}
T {latch pmos 9 um for a fast rising edge into the drawn wiring;
pull-downs 24 um, so they win against it at vdd 1.71 and vddp 3.6 v} 525 -1300 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -1280 0 0 {name=MLSBN L=0.5 W=8 nf=1 mult=3 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 -1310 0 1 {name=l38 lab=lsb}
C {lab_pin.sym} 680 -1280 0 0 {name=l39 lab=ckb}
C {lab_pin.sym} 720 -1250 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} 720 -1280 0 1 {name=l41 lab=VSS}
T {bottom-plate drivers on vddp, fanout about 5 per stage} -40 -1080 0 0 0.30 0.30 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -1000 0 0 {name=MDA0P L=0.5 W=6 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -1030 0 1 {name=l42 lab=VDDP}
C {lab_pin.sym} -20 -1000 0 0 {name=l43 lab=ina}
C {lab_pin.sym} 20 -970 0 1 {name=l44 lab=da1}
C {lab_pin.sym} 20 -1000 0 1 {name=l45 lab=VDDP}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -880 0 0 {name=MDA0N L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -910 0 1 {name=l46 lab=da1}
C {lab_pin.sym} -20 -880 0 0 {name=l47 lab=ina}
C {lab_pin.sym} 20 -850 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 20 -880 0 1 {name=l49 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 220 -1000 0 0 {name=MDA1P L=0.5 W=10 nf=1 mult=5 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 240 -1030 0 1 {name=l50 lab=VDDP}
C {lab_pin.sym} 200 -1000 0 0 {name=l51 lab=da1}
C {lab_pin.sym} 240 -970 0 1 {name=l52 lab=da2}
C {lab_pin.sym} 240 -1000 0 1 {name=l53 lab=VDDP}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 220 -880 0 0 {name=MDA1N L=0.5 W=5 nf=1 mult=3 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 240 -910 0 1 {name=l54 lab=da2}
C {lab_pin.sym} 200 -880 0 0 {name=l55 lab=da1}
C {lab_pin.sym} 240 -850 0 1 {name=l56 lab=VSS}
C {lab_pin.sym} 240 -880 0 1 {name=l57 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 440 -1000 0 0 {name=MDA2P L=0.5 W=15 nf=1 mult=20 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 460 -1030 0 1 {name=l58 lab=VDDP}
C {lab_pin.sym} 420 -1000 0 0 {name=l59 lab=da2}
C {lab_pin.sym} 460 -970 0 1 {name=l60 lab=da3}
C {lab_pin.sym} 460 -1000 0 1 {name=l61 lab=VDDP}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 440 -880 0 0 {name=MDA2N L=0.5 W=10 nf=1 mult=10 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 460 -910 0 1 {name=l62 lab=da3}
C {lab_pin.sym} 420 -880 0 0 {name=l63 lab=da2}
C {lab_pin.sym} 460 -850 0 1 {name=l64 lab=VSS}
C {lab_pin.sym} 460 -880 0 1 {name=l65 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 660 -1000 0 0 {name=MDA3P L=0.5 W=18 nf=2 mult=100 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 680 -1030 0 1 {name=l66 lab=VDDP}
C {lab_pin.sym} 640 -1000 0 0 {name=l67 lab=da3}
C {lab_pin.sym} 680 -970 0 1 {name=l68 lab=B1}
C {lab_pin.sym} 680 -1000 0 1 {name=l69 lab=VDDP}
T {1800/560 um, about 4 ohm each way} 705 -1020 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 -880 0 0 {name=MDA3N L=0.5 W=14 nf=2 mult=40 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 680 -910 0 1 {name=l70 lab=B1}
C {lab_pin.sym} 640 -880 0 0 {name=l71 lab=da3}
C {lab_pin.sym} 680 -850 0 1 {name=l72 lab=VSS}
C {lab_pin.sym} 680 -880 0 1 {name=l73 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -680 0 0 {name=MDB0P L=0.5 W=6 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -710 0 1 {name=l74 lab=VDDP}
C {lab_pin.sym} -20 -680 0 0 {name=l75 lab=inb}
C {lab_pin.sym} 20 -650 0 1 {name=l76 lab=db1}
C {lab_pin.sym} 20 -680 0 1 {name=l77 lab=VDDP}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -560 0 0 {name=MDB0N L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -590 0 1 {name=l78 lab=db1}
C {lab_pin.sym} -20 -560 0 0 {name=l79 lab=inb}
C {lab_pin.sym} 20 -530 0 1 {name=l80 lab=VSS}
C {lab_pin.sym} 20 -560 0 1 {name=l81 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 220 -680 0 0 {name=MDB1P L=0.5 W=10 nf=1 mult=5 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 240 -710 0 1 {name=l82 lab=VDDP}
C {lab_pin.sym} 200 -680 0 0 {name=l83 lab=db1}
C {lab_pin.sym} 240 -650 0 1 {name=l84 lab=db2}
C {lab_pin.sym} 240 -680 0 1 {name=l85 lab=VDDP}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 220 -560 0 0 {name=MDB1N L=0.5 W=5 nf=1 mult=3 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 240 -590 0 1 {name=l86 lab=db2}
C {lab_pin.sym} 200 -560 0 0 {name=l87 lab=db1}
C {lab_pin.sym} 240 -530 0 1 {name=l88 lab=VSS}
C {lab_pin.sym} 240 -560 0 1 {name=l89 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 440 -680 0 0 {name=MDB2P L=0.5 W=15 nf=1 mult=20 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 460 -710 0 1 {name=l90 lab=VDDP}
C {lab_pin.sym} 420 -680 0 0 {name=l91 lab=db2}
C {lab_pin.sym} 460 -650 0 1 {name=l92 lab=db3}
C {lab_pin.sym} 460 -680 0 1 {name=l93 lab=VDDP}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 440 -560 0 0 {name=MDB2N L=0.5 W=10 nf=1 mult=10 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 460 -590 0 1 {name=l94 lab=db3}
C {lab_pin.sym} 420 -560 0 0 {name=l95 lab=db2}
C {lab_pin.sym} 460 -530 0 1 {name=l96 lab=VSS}
C {lab_pin.sym} 460 -560 0 1 {name=l97 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 660 -680 0 0 {name=MDB3P L=0.5 W=18 nf=2 mult=100 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 680 -710 0 1 {name=l98 lab=VDDP}
C {lab_pin.sym} 640 -680 0 0 {name=l99 lab=db3}
C {lab_pin.sym} 680 -650 0 1 {name=l100 lab=B2}
C {lab_pin.sym} 680 -680 0 1 {name=l101 lab=VDDP}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 -560 0 0 {name=MDB3N L=0.5 W=14 nf=2 mult=40 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 680 -590 0 1 {name=l102 lab=B2}
C {lab_pin.sym} 640 -560 0 0 {name=l103 lab=db3}
C {lab_pin.sym} 680 -530 0 1 {name=l104 lab=VSS}
C {lab_pin.sym} 680 -560 0 1 {name=l105 lab=VSS}
T {aligner: weak cross-coupled pair makes both chains cross together} -40 -400 0 0 0.30 0.30 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -320 0 0 {name=MXAP L=0.5 W=6 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -350 0 1 {name=l106 lab=VDDP}
C {lab_pin.sym} -20 -320 0 0 {name=l107 lab=da1}
C {lab_pin.sym} 20 -290 0 1 {name=l108 lab=db1}
C {lab_pin.sym} 20 -320 0 1 {name=l109 lab=VDDP}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -200 0 0 {name=MXAN L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l110 lab=db1}
C {lab_pin.sym} -20 -200 0 0 {name=l111 lab=da1}
C {lab_pin.sym} 20 -170 0 1 {name=l112 lab=VSS}
C {lab_pin.sym} 20 -200 0 1 {name=l113 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 220 -320 0 0 {name=MXBP L=0.5 W=6 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 240 -350 0 1 {name=l114 lab=VDDP}
C {lab_pin.sym} 200 -320 0 0 {name=l115 lab=db1}
C {lab_pin.sym} 240 -290 0 1 {name=l116 lab=da1}
C {lab_pin.sym} 240 -320 0 1 {name=l117 lab=VDDP}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 220 -200 0 0 {name=MXBN L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 240 -230 0 1 {name=l118 lab=da1}
C {lab_pin.sym} 200 -200 0 0 {name=l119 lab=db1}
C {lab_pin.sym} 240 -170 0 1 {name=l120 lab=VSS}
C {lab_pin.sym} 240 -200 0 1 {name=l121 lab=VSS}
T {doubler: nmos charge from vc, pmos transfer to vddod} 1160 -1480 0 0 0.30 0.30 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -1400 0 0 {name=MTP1 L=0.5 W=20 nf=2 mult=50 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -1430 0 1 {name=l122 lab=T1}
C {lab_pin.sym} 1180 -1400 0 0 {name=l123 lab=T2}
C {lab_pin.sym} 1220 -1370 0 1 {name=l124 lab=VDDOD}
C {lab_pin.sym} 1220 -1400 0 1 {name=l125 lab=w1}
T {1000 um, for rout at ss and 85 C; wider only adds reverse flow at the edges} 1245 -1420 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -1200 0 0 {name=MTN1 L=0.5 W=15 nf=2 mult=28 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -1230 0 1 {name=l126 lab=T1}
C {lab_pin.sym} 1180 -1200 0 0 {name=l127 lab=T2}
C {lab_pin.sym} 1220 -1170 0 1 {name=l128 lab=VC}
C {lab_pin.sym} 1220 -1200 0 1 {name=l129 lab=VSS}
T {420 um; bulk on vss keeps top-plate junctions reversed} 1245 -1220 0 0 0.20 0.20 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 -1000 0 0 {name=CF1 model=cap_mim_m3_1 W=30 L=30 MF=66 spiceprefix=X}
C {lab_pin.sym} 1440 -1030 0 1 {name=l130 lab=T1}
C {lab_pin.sym} 1440 -970 0 1 {name=l131 lab=B1}
T {120 pF flying, 1/(2 f cfly) 42 ohm} 1485 -1020 0 0 0.20 0.20 {}
C {capa.sym} 1440 -840 0 0 {name=CB1 m=1 value=2.4p}
C {lab_pin.sym} 1440 -870 0 1 {name=l132 lab=B1}
C {lab_pin.sym} 1440 -810 0 1 {name=l133 lab=VSS}
T {bottom-plate estimate, 2%} 1485 -860 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1700 -1400 0 0 {name=MTP2 L=0.5 W=20 nf=2 mult=50 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1720 -1430 0 1 {name=l134 lab=T2}
C {lab_pin.sym} 1680 -1400 0 0 {name=l135 lab=T1}
C {lab_pin.sym} 1720 -1370 0 1 {name=l136 lab=VDDOD}
C {lab_pin.sym} 1720 -1400 0 1 {name=l137 lab=w2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 -1200 0 0 {name=MTN2 L=0.5 W=15 nf=2 mult=28 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1720 -1230 0 1 {name=l138 lab=T2}
C {lab_pin.sym} 1680 -1200 0 0 {name=l139 lab=T1}
C {lab_pin.sym} 1720 -1170 0 1 {name=l140 lab=VC}
C {lab_pin.sym} 1720 -1200 0 1 {name=l141 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1940 -1000 0 0 {name=CF2 model=cap_mim_m3_1 W=30 L=30 MF=66 spiceprefix=X}
C {lab_pin.sym} 1940 -1030 0 1 {name=l142 lab=T2}
C {lab_pin.sym} 1940 -970 0 1 {name=l143 lab=B2}
C {capa.sym} 1940 -840 0 0 {name=CB2 m=1 value=2.4p}
C {lab_pin.sym} 1940 -870 0 1 {name=l144 lab=B2}
C {lab_pin.sym} 1940 -810 0 1 {name=l145 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 -1000 0 0 {name=CL model=cap_mim_m3_1 W=30 L=30 MF=248 spiceprefix=X}
C {lab_pin.sym} 2200 -1030 0 1 {name=l146 lab=VDDOD}
C {lab_pin.sym} 2200 -970 0 1 {name=l147 lab=VSS}
T {450 pF load; with cfly it sets the ripple} 2245 -1020 0 0 0.20 0.20 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -1000 0 0 {name=CVC model=cap_mim_m3_1 W=30 L=30 MF=44 spiceprefix=X}
C {lab_pin.sym} 2400 -1030 0 1 {name=l148 lab=VC}
C {lab_pin.sym} 2400 -970 0 1 {name=l149 lab=VSS}
T {80 pF on vc, which shortens its sawtooth} 2445 -1020 0 0 0.20 0.20 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3800 -1000 0 0 {name=CDEC model=cap_mim_m3_1 W=30 L=30 MF=18 spiceprefix=X}
C {lab_pin.sym} 3800 -1030 0 1 {name=l2101 lab=VDDP}
C {lab_pin.sym} 3800 -970 0 1 {name=l2102 lab=VSS}
T {33 pF on vddp, 9 units beside each half's drivers: it carries their edge current} 3845 -1020 0 0 0.20 0.20 {}
T {bottom plates of cl and cvc sit on vss, so their estimate is shorted} 2200 -900 0 0 0.20 0.20 {}
T {series device sets the charge level vc} 1160 -680 0 0 0.30 0.30 {}
C {sky130_fd_pr/res_high_po.sym} 1200 -600 0 0 {name=RSER W=5.73 L=7.53 model=res_high_po spiceprefix=X mult=10}
C {lab_pin.sym} 1200 -630 0 1 {name=l150 lab=VDDP}
C {lab_pin.sym} 1200 -570 0 1 {name=l151 lab=vsd}
C {lab_pin.sym} 1180 -600 0 0 {name=l152 lab=VSS}
T {10 x 500 ohm, degeneration 50 ohm} 1245 -620 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -440 0 0 {name=MSER L=0.5 W=10 nf=2 mult=20 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -470 0 1 {name=l153 lab=vsd}
C {lab_pin.sym} 1180 -440 0 0 {name=l154 lab=VG}
C {lab_pin.sym} 1220 -410 0 1 {name=l155 lab=VC}
C {lab_pin.sym} 1220 -440 0 1 {name=l156 lab=vsd}
T {200 um, saturated at 8.5 mA} 1245 -460 0 0 0.20 0.20 {}
T {vc floor, iload*rout + margin from iflr} 1760 -680 0 0 0.30 0.30 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -600 0 0 {name=MFLD L=1 W=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 -630 0 1 {name=l157 lab=VDDP}
C {lab_pin.sym} 1780 -600 0 0 {name=l158 lab=IFLR}
C {lab_pin.sym} 1820 -570 0 1 {name=l159 lab=IFLR}
C {lab_pin.sym} 1820 -600 0 1 {name=l160 lab=VDDP}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2020 -600 0 0 {name=MFLM L=1 W=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2040 -630 0 1 {name=l161 lab=VDDP}
C {lab_pin.sym} 2000 -600 0 0 {name=l162 lab=IFLR}
C {lab_pin.sym} 2040 -570 0 1 {name=l163 lab=flg}
C {lab_pin.sym} 2040 -600 0 1 {name=l164 lab=VDDP}
T {1:1} 2065 -620 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2020 -420 0 0 {name=MFLR L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2040 -450 0 1 {name=l165 lab=flg}
C {lab_pin.sym} 2000 -420 0 0 {name=l166 lab=flg}
C {lab_pin.sym} 2040 -390 0 1 {name=l167 lab=fls}
C {lab_pin.sym} 2040 -420 0 1 {name=l168 lab=VSS}
T {replica unit} 2065 -440 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_high_po.sym} 2020 -260 0 0 {name=RFL W=1.41 L=32.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2020 -290 0 1 {name=l169 lab=fls}
C {lab_pin.sym} 2020 -230 0 1 {name=l170 lab=VSS}
C {lab_pin.sym} 2000 -260 0 0 {name=l171 lab=VSS}
T {7.6k, 0.38 V at 50 uA: the floor shares the load with the series device, so its follower runs lighter} 2065 -280 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 -420 0 0 {name=MFL L=0.5 W=2 nf=1 mult=320 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2320 -450 0 1 {name=l172 lab=VDDP}
C {lab_pin.sym} 2280 -420 0 0 {name=l173 lab=flgf}
C {lab_pin.sym} 2320 -390 0 1 {name=l174 lab=VC}
C {lab_pin.sym} 2320 -420 0 1 {name=l175 lab=VSS}
T {320 units, half the replica density adds about 0.1 V} 2345 -440 0 0 0.20 0.20 {}
T {start hold, run shifted to the vddod domain} 2560 -1480 0 0 0.30 0.30 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -1400 0 0 {name=MENIP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -1430 0 1 {name=l176 lab=VDD}
C {lab_pin.sym} 2580 -1400 0 0 {name=l177 lab=EN}
C {lab_pin.sym} 2620 -1370 0 1 {name=l178 lab=enb}
C {lab_pin.sym} 2620 -1400 0 1 {name=l179 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -1280 0 0 {name=MENIN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -1310 0 1 {name=l180 lab=enb}
C {lab_pin.sym} 2580 -1280 0 0 {name=l181 lab=EN}
C {lab_pin.sym} 2620 -1250 0 1 {name=l182 lab=VSS}
C {lab_pin.sym} 2620 -1280 0 1 {name=l183 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2860 -1400 0 0 {name=MHLAP L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2880 -1430 0 1 {name=l184 lab=VDDOD}
C {lab_pin.sym} 2840 -1400 0 0 {name=l185 lab=hold}
C {lab_pin.sym} 2880 -1370 0 1 {name=l186 lab=hla}
C {lab_pin.sym} 2880 -1400 0 1 {name=l187 lab=VDDOD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3080 -1400 0 0 {name=MHLBP L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3100 -1430 0 1 {name=l188 lab=VDDOD}
C {lab_pin.sym} 3060 -1400 0 0 {name=l189 lab=hla}
C {lab_pin.sym} 3100 -1370 0 1 {name=l190 lab=hold}
C {lab_pin.sym} 3100 -1400 0 1 {name=l191 lab=VDDOD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2860 -1260 0 0 {name=MHLAN L=0.5 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2880 -1290 0 1 {name=l192 lab=hla}
C {lab_pin.sym} 2840 -1260 0 0 {name=l193 lab=run}
C {lab_pin.sym} 2880 -1230 0 1 {name=l194 lab=VSS}
C {lab_pin.sym} 2880 -1260 0 1 {name=l195 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3080 -1260 0 0 {name=MHLBN L=0.5 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3100 -1290 0 1 {name=l196 lab=hold}
C {lab_pin.sym} 3060 -1260 0 0 {name=l197 lab=runb}
C {lab_pin.sym} 3100 -1230 0 1 {name=l198 lab=VSS}
C {lab_pin.sym} 3100 -1260 0 1 {name=l199 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3360 -1400 0 0 {name=MHOLD L=0.5 W=10 nf=2 mult=30 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3380 -1430 0 1 {name=l200 lab=VDDP}
C {lab_pin.sym} 3340 -1400 0 0 {name=l201 lab=hold}
C {lab_pin.sym} 3380 -1370 0 1 {name=l202 lab=VDDOD}
C {lab_pin.sym} 3380 -1400 0 1 {name=l203 lab=wh}
T {300 um, carries the load within 0.2 V of vddp} 3405 -1420 0 0 0.20 0.20 {}
T {well selectors: each transfer well on its top plate while it transfers, else on vddod} 1160 200 0 0 0.30 0.30 {}
T {the pull to the top plate is weak and the pull to vddod strong, so the well never falls below vddod at an edge} 1160 240 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 280 0 0 {name=MWA1 L=1 W=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 250 0 1 {name=l1001 lab=T1}
C {lab_pin.sym} 1180 280 0 0 {name=l1002 lab=T2}
C {lab_pin.sym} 1220 310 0 1 {name=l1003 lab=w1}
C {lab_pin.sym} 1220 280 0 1 {name=l1004 lab=w1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1420 280 0 0 {name=MWB1 L=0.5 W=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1440 250 0 1 {name=l1005 lab=VDDOD}
C {lab_pin.sym} 1400 280 0 0 {name=l1006 lab=T1}
C {lab_pin.sym} 1440 310 0 1 {name=l1007 lab=w1}
C {lab_pin.sym} 1440 280 0 1 {name=l1008 lab=w1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1700 280 0 0 {name=MWA2 L=1 W=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1720 250 0 1 {name=l1009 lab=T2}
C {lab_pin.sym} 1680 280 0 0 {name=l1010 lab=T1}
C {lab_pin.sym} 1720 310 0 1 {name=l1011 lab=w2}
C {lab_pin.sym} 1720 280 0 1 {name=l1012 lab=w2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1920 280 0 0 {name=MWB2 L=0.5 W=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1940 250 0 1 {name=l1013 lab=VDDOD}
C {lab_pin.sym} 1900 280 0 0 {name=l1014 lab=T2}
C {lab_pin.sym} 1940 310 0 1 {name=l1015 lab=w2}
C {lab_pin.sym} 1940 280 0 1 {name=l1016 lab=w2}
T {hold well on the higher of vddp and vddod} 2160 200 0 0 0.30 0.30 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 280 0 0 {name=MHWA L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 250 0 1 {name=l1017 lab=VDDP}
C {lab_pin.sym} 2180 280 0 0 {name=l1018 lab=VDDOD}
C {lab_pin.sym} 2220 310 0 1 {name=l1019 lab=wh}
C {lab_pin.sym} 2220 280 0 1 {name=l1020 lab=wh}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2420 280 0 0 {name=MHWB L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2440 250 0 1 {name=l1021 lab=VDDOD}
C {lab_pin.sym} 2400 280 0 0 {name=l1022 lab=VDDP}
C {lab_pin.sym} 2440 310 0 1 {name=l1023 lab=wh}
C {lab_pin.sym} 2440 280 0 1 {name=l1024 lab=wh}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2700 280 0 0 {name=MVGH L=0.5 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2720 250 0 1 {name=l1025 lab=VDDP}
C {lab_pin.sym} 2680 280 0 0 {name=l1026 lab=hold}
C {lab_pin.sym} 2720 310 0 1 {name=l1027 lab=VG}
C {lab_pin.sym} 2720 280 0 1 {name=l1028 lab=VDDP}
T {holds the series device off with the pump} 2745 260 0 0 0.20 0.20 {}
T {missing clock: either phase held about 14 ns stops the pump like en low} -40 600 0 0 0.30 0.30 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 680 0 0 {name=MDTAP L=8 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 650 0 1 {name=l1029 lab=VDD}
C {lab_pin.sym} -20 680 0 0 {name=l1030 lab=VSS}
C {lab_pin.sym} 20 710 0 1 {name=l1031 lab=dta}
C {lab_pin.sym} 20 680 0 1 {name=l1032 lab=VDD}
T {weak charge: about 14 ns to the nor threshold at tt} 45 660 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MDTAN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l1033 lab=dta}
C {lab_pin.sym} -20 800 0 0 {name=l1034 lab=ck}
C {lab_pin.sym} 20 830 0 1 {name=l1035 lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l1036 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 220 680 0 0 {name=MDTBP L=8 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 650 0 1 {name=l1037 lab=VDD}
C {lab_pin.sym} 200 680 0 0 {name=l1038 lab=VSS}
C {lab_pin.sym} 240 710 0 1 {name=l1039 lab=dtb}
C {lab_pin.sym} 240 680 0 1 {name=l1040 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 220 800 0 0 {name=MDTBN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 770 0 1 {name=l1041 lab=dtb}
C {lab_pin.sym} 200 800 0 0 {name=l1042 lab=ckb}
C {lab_pin.sym} 240 830 0 1 {name=l1043 lab=VSS}
C {lab_pin.sym} 240 800 0 1 {name=l1044 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 480 560 0 0 {name=MRNP1 L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 530 0 1 {name=l1045 lab=VDD}
C {lab_pin.sym} 460 560 0 0 {name=l1046 lab=dta}
C {lab_pin.sym} 500 590 0 1 {name=l1047 lab=rn1}
C {lab_pin.sym} 500 560 0 1 {name=l1048 lab=VDD}
T {l 1 gates hold the timing charge} 525 540 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 680 0 0 {name=MRNP2 L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 650 0 1 {name=l1049 lab=rn1}
C {lab_pin.sym} 460 680 0 0 {name=l1050 lab=dtb}
C {lab_pin.sym} 500 710 0 1 {name=l1051 lab=rn2}
C {lab_pin.sym} 500 680 0 1 {name=l1052 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 480 800 0 0 {name=MRNP3 L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 770 0 1 {name=l1053 lab=rn2}
C {lab_pin.sym} 460 800 0 0 {name=l1054 lab=enb}
C {lab_pin.sym} 500 830 0 1 {name=l1055 lab=run}
C {lab_pin.sym} 500 800 0 1 {name=l1056 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 800 0 0 {name=MRNNA L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 770 0 1 {name=l1057 lab=run}
C {lab_pin.sym} 680 800 0 0 {name=l1058 lab=dta}
C {lab_pin.sym} 720 830 0 1 {name=l1059 lab=VSS}
C {lab_pin.sym} 720 800 0 1 {name=l1060 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=MRNNB L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 770 0 1 {name=l1061 lab=run}
C {lab_pin.sym} 880 800 0 0 {name=l1062 lab=dtb}
C {lab_pin.sym} 920 830 0 1 {name=l1063 lab=VSS}
C {lab_pin.sym} 920 800 0 1 {name=l1064 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 800 0 0 {name=MRNNE L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 770 0 1 {name=l1065 lab=run}
C {lab_pin.sym} 1080 800 0 0 {name=l1066 lab=enb}
C {lab_pin.sym} 1120 830 0 1 {name=l1067 lab=VSS}
C {lab_pin.sym} 1120 800 0 1 {name=l1068 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 680 0 0 {name=MRIP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 650 0 1 {name=l1069 lab=VDD}
C {lab_pin.sym} 1280 680 0 0 {name=l1070 lab=run}
C {lab_pin.sym} 1320 710 0 1 {name=l1071 lab=runb}
C {lab_pin.sym} 1320 680 0 1 {name=l1072 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 800 0 0 {name=MRIN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 770 0 1 {name=l1073 lab=runb}
C {lab_pin.sym} 1280 800 0 0 {name=l1074 lab=run}
C {lab_pin.sym} 1320 830 0 1 {name=l1075 lab=VSS}
C {lab_pin.sym} 1320 800 0 1 {name=l1076 lab=VSS}
T {vc ceiling from vref: shunt on when vc + vddp passes about 4.40 V} 2560 -1080 0 0 0.30 0.30 {}
C {sky130_fd_pr/res_high_po.sym} 2600 -1000 0 0 {name=RCS1 W=0.69 L=105.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2600 -1030 0 1 {name=l1077 lab=VDDP}
C {lab_pin.sym} 2600 -970 0 1 {name=l1078 lab=csum}
C {lab_pin.sym} 2580 -1000 0 0 {name=l1079 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2760 -1000 0 0 {name=RCS2 W=0.69 L=105.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2760 -1030 0 1 {name=l1080 lab=VC}
C {lab_pin.sym} 2760 -970 0 1 {name=l1081 lab=csum}
C {lab_pin.sym} 2740 -1000 0 0 {name=l1082 lab=VSS}
T {2 x 50k sum} 2805 -1020 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_high_po.sym} 2920 -1000 0 0 {name=RCS3 W=0.69 L=42.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2920 -1030 0 1 {name=l1083 lab=csum}
C {lab_pin.sym} 2920 -970 0 1 {name=l1084 lab=VSS}
C {lab_pin.sym} 2900 -1000 0 0 {name=l1085 lab=VSS}
T {csum is the sum over 4.4} 2965 -1020 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_high_po.sym} 2600 -620 0 0 {name=RCB W=0.35 L=75 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2600 -650 0 1 {name=l1086 lab=pb}
C {lab_pin.sym} 2600 -590 0 1 {name=l1087 lab=VSS}
C {lab_pin.sym} 2580 -620 0 0 {name=l1088 lab=VSS}
T {20 uA from vddp, so cov lifts mceil before vc overshoots} 2645 -640 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2760 -780 0 0 {name=MCBD L=2 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2780 -810 0 1 {name=l1089 lab=VDDP}
C {lab_pin.sym} 2740 -780 0 0 {name=l1090 lab=pb}
C {lab_pin.sym} 2780 -750 0 1 {name=l1091 lab=pb}
C {lab_pin.sym} 2780 -780 0 1 {name=l1092 lab=VDDP}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3130 -900 0 0 {name=MCT L=2 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3150 -930 0 1 {name=l1093 lab=VDDP}
C {lab_pin.sym} 3110 -900 0 0 {name=l1094 lab=pb}
C {lab_pin.sym} 3150 -870 0 1 {name=l1095 lab=ctl}
C {lab_pin.sym} 3150 -900 0 1 {name=l1096 lab=VDDP}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3020 -760 0 0 {name=MCA L=2 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3040 -790 0 1 {name=l1097 lab=ctl}
C {lab_pin.sym} 3000 -760 0 0 {name=l1098 lab=csum}
C {lab_pin.sym} 3040 -730 0 1 {name=l1099 lab=cda}
C {lab_pin.sym} 3040 -760 0 1 {name=l1100 lab=ctl}
T {pmos pair, since vref sits at 1 V} 3065 -740 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3240 -760 0 0 {name=MCB L=2 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3260 -790 0 1 {name=l1101 lab=ctl}
C {lab_pin.sym} 3220 -760 0 0 {name=l1102 lab=VREF}
C {lab_pin.sym} 3260 -730 0 1 {name=l1103 lab=cov}
C {lab_pin.sym} 3260 -760 0 1 {name=l1104 lab=ctl}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3020 -600 0 0 {name=MCDN L=2 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3040 -630 0 1 {name=l1105 lab=cda}
C {lab_pin.sym} 3000 -600 0 0 {name=l1106 lab=cda}
C {lab_pin.sym} 3040 -570 0 1 {name=l1107 lab=VSS}
C {lab_pin.sym} 3040 -600 0 1 {name=l1108 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3240 -600 0 0 {name=MCMN L=2 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3260 -630 0 1 {name=l1109 lab=cov}
C {lab_pin.sym} 3220 -600 0 0 {name=l1110 lab=cda}
C {lab_pin.sym} 3260 -570 0 1 {name=l1111 lab=VSS}
C {lab_pin.sym} 3260 -600 0 1 {name=l1112 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3500 -620 0 0 {name=MCEIL L=0.5 W=10 nf=2 mult=60 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3520 -650 0 1 {name=l1113 lab=VC}
C {lab_pin.sym} 3480 -620 0 0 {name=l1114 lab=cov}
C {lab_pin.sym} 3520 -590 0 1 {name=l1115 lab=VSS}
C {lab_pin.sym} 3520 -620 0 1 {name=l1116 lab=VSS}
T {sinks the series device at full drive} 3545 -640 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 -160 0 0 {name=MFLS L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2320 -190 0 1 {name=l2001 lab=FLI}
C {lab_pin.sym} 2280 -160 0 0 {name=l2002 lab=flgf}
C {lab_pin.sym} 2320 -130 0 1 {name=l2003 lab=VC}
C {lab_pin.sym} 2320 -160 0 1 {name=l2004 lab=VSS}
T {one unit of mfl: 1/320 of the floor's current} 2345 -180 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_high_po.sym} 2020 20 0 0 {name=RFLG W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2020 -10 0 1 {name=l2011 lab=flgf}
C {lab_pin.sym} 2020 50 0 1 {name=l2012 lab=flg}
C {lab_pin.sym} 2000 20 0 0 {name=l2013 lab=VSS}
T {100k into mfl's gate: the floor rises over about 0.15 us at a code change instead of kicking vc up} 2065 0 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2300 20 0 0 {name=MFST L=1 W=2.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2320 -10 0 1 {name=l2007 lab=VDDP}
C {lab_pin.sym} 2280 20 0 0 {name=l2008 lab=IFLR}
C {lab_pin.sym} 2320 50 0 1 {name=l2009 lab=FLI}
C {lab_pin.sym} 2320 20 0 1 {name=l2010 lab=VDDP}
T {iflr/4: only a floor carrying more than about half the load reaches the ota} 2345 0 0 0 0.20 0.20 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2920 -860 0 0 {name=CCF model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 2920 -890 0 1 {name=l2005 lab=csum}
C {lab_pin.sym} 2920 -830 0 1 {name=l2006 lab=VSS}
T {0.8 pF, 10 ns: the comparator sees the average of vc, not its sawtooth peaks} 2965 -880 0 0 0.20 0.20 {}
T {driver inputs: the clock while running, else the top plate above, so a start from any latch state begins consistent} -40 1000 0 0 0.30 0.30 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1100 0 0 {name=MSAN L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l3001 lab=ina}
C {lab_pin.sym} -20 1100 0 0 {name=l3002 lab=hold}
C {lab_pin.sym} 20 1130 0 1 {name=l3003 lab=lsa}
C {lab_pin.sym} 20 1100 0 1 {name=l3004 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 220 1100 0 0 {name=MSAP L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 240 1070 0 1 {name=l3005 lab=lsa}
C {lab_pin.sym} 200 1100 0 0 {name=l3006 lab=hla}
C {lab_pin.sym} 240 1130 0 1 {name=l3007 lab=ina}
C {lab_pin.sym} 240 1100 0 1 {name=l3008 lab=w1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 440 1100 0 0 {name=MSTN L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 460 1070 0 1 {name=l3009 lab=ina}
C {lab_pin.sym} 420 1100 0 0 {name=l3010 lab=hla}
C {lab_pin.sym} 460 1130 0 1 {name=l3011 lab=T1}
C {lab_pin.sym} 460 1100 0 1 {name=l3012 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 660 1100 0 0 {name=MSTP L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 680 1070 0 1 {name=l3013 lab=T1}
C {lab_pin.sym} 640 1100 0 0 {name=l3014 lab=hold}
C {lab_pin.sym} 680 1130 0 1 {name=l3015 lab=ina}
C {lab_pin.sym} 680 1100 0 1 {name=l3016 lab=w1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1300 0 0 {name=MSBN L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l3017 lab=inb}
C {lab_pin.sym} -20 1300 0 0 {name=l3018 lab=hold}
C {lab_pin.sym} 20 1330 0 1 {name=l3019 lab=lsb}
C {lab_pin.sym} 20 1300 0 1 {name=l3020 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 220 1300 0 0 {name=MSBP L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 240 1270 0 1 {name=l3021 lab=lsb}
C {lab_pin.sym} 200 1300 0 0 {name=l3022 lab=hla}
C {lab_pin.sym} 240 1330 0 1 {name=l3023 lab=inb}
C {lab_pin.sym} 240 1300 0 1 {name=l3024 lab=w2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 440 1300 0 0 {name=MSUN L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 460 1270 0 1 {name=l3025 lab=inb}
C {lab_pin.sym} 420 1300 0 0 {name=l3026 lab=hla}
C {lab_pin.sym} 460 1330 0 1 {name=l3027 lab=T2}
C {lab_pin.sym} 460 1300 0 1 {name=l3028 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 660 1300 0 0 {name=MSUP L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 680 1270 0 1 {name=l3029 lab=T2}
C {lab_pin.sym} 640 1300 0 0 {name=l3030 lab=hold}
C {lab_pin.sym} 680 1330 0 1 {name=l3031 lab=inb}
C {lab_pin.sym} 680 1300 0 1 {name=l3032 lab=w2}
C {capa.sym} 1640 280 0 0 {name=CW1 m=1 value=0.7p}
C {lab_pin.sym} 1640 250 0 1 {name=l5001 lab=w1}
C {lab_pin.sym} 1640 310 0 1 {name=l5002 lab=VSS}
C {capa.sym} 2140 380 0 0 {name=CW2 m=1 value=0.7p}
C {lab_pin.sym} 2140 350 0 1 {name=l5003 lab=w2}
C {lab_pin.sym} 2140 410 0 1 {name=l5004 lab=VSS}
T {n-well estimate of each transfer pmos, about 4500 um2; the models have none, and without it the floating well swings with its top plate} 1160 340 0 0 0.20 0.20 {}
T {vdd absent: hold on from vddp, released once vdd is up} 2160 600 0 0 0.30 0.30 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 680 0 0 {name=MNVP L=1 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 650 0 1 {name=l5005 lab=VDDP}
C {lab_pin.sym} 2180 680 0 0 {name=l5006 lab=VDD}
C {lab_pin.sym} 2220 710 0 1 {name=l5007 lab=novdd}
C {lab_pin.sym} 2220 680 0 1 {name=l5008 lab=VDDP}
T {weak pull-up, gate on vdd so it nearly shuts once vdd is up} 2245 660 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 800 0 0 {name=MNVN L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 770 0 1 {name=l5009 lab=novdd}
C {lab_pin.sym} 2180 800 0 0 {name=l5010 lab=VDD}
C {lab_pin.sym} 2220 830 0 1 {name=l5011 lab=VSS}
C {lab_pin.sym} 2220 800 0 1 {name=l5012 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 800 0 0 {name=MHDN L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2720 770 0 1 {name=l5013 lab=hold}
C {lab_pin.sym} 2680 800 0 0 {name=l5014 lab=novdd}
C {lab_pin.sym} 2720 830 0 1 {name=l5015 lab=VSS}
C {lab_pin.sym} 2720 800 0 1 {name=l5016 lab=VSS}
T {gate at vddp outpulls mhlbp at any latch state} 2745 780 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 680 0 0 {name=MWP1 L=0.5 W=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 650 0 1 {name=l5017 lab=VDDP}
C {lab_pin.sym} 1180 680 0 0 {name=l5018 lab=novddb}
C {lab_pin.sym} 1220 710 0 1 {name=l5019 lab=w1}
C {lab_pin.sym} 1220 680 0 1 {name=l5020 lab=w1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1700 680 0 0 {name=MWP2 L=0.5 W=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1720 650 0 1 {name=l5021 lab=VDDP}
C {lab_pin.sym} 1680 680 0 0 {name=l5022 lab=novddb}
C {lab_pin.sym} 1720 710 0 1 {name=l5023 lab=w2}
C {lab_pin.sym} 1720 680 0 1 {name=l5024 lab=w2}
T {transfer wells raised to vddp while vdd is absent, so they lead the drivers when vddp comes up first} 1160 600 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3200 680 0 0 {name=MNBP L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3220 650 0 1 {name=l5025 lab=wh}
C {lab_pin.sym} 3180 680 0 0 {name=l5026 lab=novdd}
C {lab_pin.sym} 3220 710 0 1 {name=l5027 lab=novddb}
C {lab_pin.sym} 3220 680 0 1 {name=l5028 lab=wh}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 800 0 0 {name=MNBN L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3220 770 0 1 {name=l5029 lab=novddb}
C {lab_pin.sym} 3180 800 0 0 {name=l5030 lab=novdd}
C {lab_pin.sym} 3220 830 0 1 {name=l5031 lab=VSS}
C {lab_pin.sym} 3220 800 0 1 {name=l5032 lab=VSS}
T {gate drive of the well pull-ups from the hold well, so they stay off while a well is above vddp} 3245 660 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 -1280 0 0 {name=MLKA L=0.5 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 900 -1310 0 1 {name=l5033 lab=lsa}
C {lab_pin.sym} 860 -1280 0 0 {name=l5034 lab=lsb}
C {lab_pin.sym} 900 -1250 0 1 {name=l5035 lab=VSS}
C {lab_pin.sym} 900 -1280 0 1 {name=l5036 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1060 -1280 0 0 {name=MLKB L=0.5 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1080 -1310 0 1 {name=l5037 lab=lsb}
C {lab_pin.sym} 1040 -1280 0 0 {name=l5038 lab=lsa}
C {lab_pin.sym} 1080 -1250 0 1 {name=l5039 lab=VSS}
C {lab_pin.sym} 1080 -1280 0 1 {name=l5040 lab=VSS}
T {keepers: the low side stays held while its clock nmos turns off} 840 -1380 0 0 0.20 0.20 {}
T {clears novdd once vdd is up} 2245 780 0 0 0.20 0.20 {}
T {8 um keeps pace with a 0.1 us vddp ramp; wider slows the wells at the first edges} 1245 700 0 0 0.20 0.20 {}
T {2 um, a quarter of the clock pull-downs} 905 -1230 0 0 0.20 0.20 {}
T {ckb through a pass gate and an inverter, ck through two inverters, so both
clock nmos of the level shifter switch at the same instant} -40 -1780 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1560 0 0 {name=MCKTN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -1590 0 1 {name=l5101 lab=ckd}
C {lab_pin.sym} -20 -1560 0 0 {name=l5102 lab=VDD}
C {lab_pin.sym} 20 -1530 0 1 {name=l5103 lab=CLKP}
C {lab_pin.sym} 20 -1560 0 1 {name=l5104 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1680 0 0 {name=MCKTP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -1710 0 1 {name=l5105 lab=CLKP}
C {lab_pin.sym} -20 -1680 0 0 {name=l5106 lab=VSS}
C {lab_pin.sym} 20 -1650 0 1 {name=l5107 lab=ckd}
C {lab_pin.sym} 20 -1680 0 1 {name=l5108 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 220 -1680 0 0 {name=MCKCP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 -1710 0 1 {name=l5109 lab=VDD}
C {lab_pin.sym} 200 -1680 0 0 {name=l5110 lab=ckd}
C {lab_pin.sym} 240 -1650 0 1 {name=l5111 lab=ckb}
C {lab_pin.sym} 240 -1680 0 1 {name=l5112 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 220 -1560 0 0 {name=MCKCN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 -1590 0 1 {name=l5113 lab=ckb}
C {lab_pin.sym} 200 -1560 0 0 {name=l5114 lab=ckd}
C {lab_pin.sym} 240 -1530 0 1 {name=l5115 lab=VSS}
C {lab_pin.sym} 240 -1560 0 1 {name=l5116 lab=VSS}
