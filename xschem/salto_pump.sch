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
C {ipin.sym} -400 -1200 0 0 {name=p6 lab=VG}
C {iopin.sym} -400 -1160 0 0 {name=p7 lab=VC}
C {iopin.sym} -400 -1120 0 0 {name=p8 lab=VDDOD}
C {iopin.sym} -400 -1080 0 0 {name=p9 lab=IFLR}
T {clock input, level shift to vddp} -40 -1480 0 0 0.30 0.30 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1400 0 0 {name=MCKAP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -1430 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} -20 -1400 0 0 {name=l11 lab=CLKP}
C {lab_pin.sym} 20 -1370 0 1 {name=l12 lab=ckb}
C {lab_pin.sym} 20 -1400 0 1 {name=l13 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1280 0 0 {name=MCKAN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -1310 0 1 {name=l14 lab=ckb}
C {lab_pin.sym} -20 -1280 0 0 {name=l15 lab=CLKP}
C {lab_pin.sym} 20 -1250 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 20 -1280 0 1 {name=l17 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 220 -1400 0 0 {name=MCKBP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 -1430 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 200 -1400 0 0 {name=l19 lab=ckb}
C {lab_pin.sym} 240 -1370 0 1 {name=l20 lab=ck}
C {lab_pin.sym} 240 -1400 0 1 {name=l21 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 220 -1280 0 0 {name=MCKBN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 -1310 0 1 {name=l22 lab=ck}
C {lab_pin.sym} 200 -1280 0 0 {name=l23 lab=ckb}
C {lab_pin.sym} 240 -1250 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 240 -1280 0 1 {name=l25 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 480 -1400 0 0 {name=MLSAP L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 500 -1430 0 1 {name=l26 lab=VDDP}
C {lab_pin.sym} 460 -1400 0 0 {name=l27 lab=lsb}
C {lab_pin.sym} 500 -1370 0 1 {name=l28 lab=lsa}
C {lab_pin.sym} 500 -1400 0 1 {name=l29 lab=VDDP}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -1400 0 0 {name=MLSBP L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 -1430 0 1 {name=l30 lab=VDDP}
C {lab_pin.sym} 680 -1400 0 0 {name=l31 lab=lsa}
C {lab_pin.sym} 720 -1370 0 1 {name=l32 lab=lsb}
C {lab_pin.sym} 720 -1400 0 1 {name=l33 lab=VDDP}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 480 -1280 0 0 {name=MLSAN L=0.5 W=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 500 -1310 0 1 {name=l34 lab=lsa}
C {lab_pin.sym} 460 -1280 0 0 {name=l35 lab=ck}
C {lab_pin.sym} 500 -1250 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 500 -1280 0 1 {name=l37 lab=VSS}
T {pull-downs 4x the latch pmos} 525 -1300 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -1280 0 0 {name=MLSBN L=0.5 W=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 -1310 0 1 {name=l38 lab=lsb}
C {lab_pin.sym} 680 -1280 0 0 {name=l39 lab=ckb}
C {lab_pin.sym} 720 -1250 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} 720 -1280 0 1 {name=l41 lab=VSS}
T {bottom-plate drivers on vddp, fanout about 5 per stage} -40 -1080 0 0 0.30 0.30 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -1000 0 0 {name=MDA0P L=0.5 W=6 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -1030 0 1 {name=l42 lab=VDDP}
C {lab_pin.sym} -20 -1000 0 0 {name=l43 lab=lsa}
C {lab_pin.sym} 20 -970 0 1 {name=l44 lab=da1}
C {lab_pin.sym} 20 -1000 0 1 {name=l45 lab=VDDP}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -880 0 0 {name=MDA0N L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -910 0 1 {name=l46 lab=da1}
C {lab_pin.sym} -20 -880 0 0 {name=l47 lab=lsa}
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
C {lab_pin.sym} -20 -680 0 0 {name=l75 lab=lsb}
C {lab_pin.sym} 20 -650 0 1 {name=l76 lab=db1}
C {lab_pin.sym} 20 -680 0 1 {name=l77 lab=VDDP}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -560 0 0 {name=MDB0N L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -590 0 1 {name=l78 lab=db1}
C {lab_pin.sym} -20 -560 0 0 {name=l79 lab=lsb}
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -1400 0 0 {name=MTP1 L=0.5 W=20 nf=2 mult=30 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -1430 0 1 {name=l122 lab=T1}
C {lab_pin.sym} 1180 -1400 0 0 {name=l123 lab=T2}
C {lab_pin.sym} 1220 -1370 0 1 {name=l124 lab=VDDOD}
C {lab_pin.sym} 1220 -1400 0 1 {name=l125 lab=VDDOD}
T {600 um; wider only adds reverse flow at the edges} 1245 -1420 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -1200 0 0 {name=MTN1 L=0.5 W=15 nf=2 mult=14 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -1230 0 1 {name=l126 lab=T1}
C {lab_pin.sym} 1180 -1200 0 0 {name=l127 lab=T2}
C {lab_pin.sym} 1220 -1170 0 1 {name=l128 lab=VC}
C {lab_pin.sym} 1220 -1200 0 1 {name=l129 lab=VSS}
T {210 um; bulk on vss keeps top-plate junctions reversed} 1245 -1220 0 0 0.20 0.20 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 -1000 0 0 {name=CF1 model=cap_mim_m3_1 W=30 L=30 MF=55 spiceprefix=X}
C {lab_pin.sym} 1440 -1030 0 1 {name=l130 lab=T1}
C {lab_pin.sym} 1440 -970 0 1 {name=l131 lab=B1}
T {100 pF flying} 1485 -1020 0 0 0.20 0.20 {}
C {capa.sym} 1440 -840 0 0 {name=CB1 m=1 value=2p}
C {lab_pin.sym} 1440 -870 0 1 {name=l132 lab=B1}
C {lab_pin.sym} 1440 -810 0 1 {name=l133 lab=VSS}
T {bottom-plate estimate, 2%} 1485 -860 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1700 -1400 0 0 {name=MTP2 L=0.5 W=20 nf=2 mult=30 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1720 -1430 0 1 {name=l134 lab=T2}
C {lab_pin.sym} 1680 -1400 0 0 {name=l135 lab=T1}
C {lab_pin.sym} 1720 -1370 0 1 {name=l136 lab=VDDOD}
C {lab_pin.sym} 1720 -1400 0 1 {name=l137 lab=VDDOD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 -1200 0 0 {name=MTN2 L=0.5 W=15 nf=2 mult=14 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1720 -1230 0 1 {name=l138 lab=T2}
C {lab_pin.sym} 1680 -1200 0 0 {name=l139 lab=T1}
C {lab_pin.sym} 1720 -1170 0 1 {name=l140 lab=VC}
C {lab_pin.sym} 1720 -1200 0 1 {name=l141 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1940 -1000 0 0 {name=CF2 model=cap_mim_m3_1 W=30 L=30 MF=55 spiceprefix=X}
C {lab_pin.sym} 1940 -1030 0 1 {name=l142 lab=T2}
C {lab_pin.sym} 1940 -970 0 1 {name=l143 lab=B2}
C {capa.sym} 1940 -840 0 0 {name=CB2 m=1 value=2p}
C {lab_pin.sym} 1940 -870 0 1 {name=l144 lab=B2}
C {lab_pin.sym} 1940 -810 0 1 {name=l145 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 -1000 0 0 {name=CL model=cap_mim_m3_1 W=30 L=30 MF=286 spiceprefix=X}
C {lab_pin.sym} 2200 -1030 0 1 {name=l146 lab=VDDOD}
C {lab_pin.sym} 2200 -970 0 1 {name=l147 lab=VSS}
T {520 pF load} 2245 -1020 0 0 0.20 0.20 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -1000 0 0 {name=CVC model=cap_mim_m3_1 W=30 L=30 MF=28 spiceprefix=X}
C {lab_pin.sym} 2400 -1030 0 1 {name=l148 lab=VC}
C {lab_pin.sym} 2400 -970 0 1 {name=l149 lab=VSS}
T {50 pF on vc} 2445 -1020 0 0 0.20 0.20 {}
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
C {sky130_fd_pr/res_high_po.sym} 2020 -260 0 0 {name=RFL W=1.41 L=40.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2020 -290 0 1 {name=l169 lab=fls}
C {lab_pin.sym} 2020 -230 0 1 {name=l170 lab=VSS}
C {lab_pin.sym} 2000 -260 0 0 {name=l171 lab=VSS}
T {9.6k, 0.48 V at 50 uA} 2065 -280 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 -420 0 0 {name=MFL L=0.5 W=2 nf=1 mult=320 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2320 -450 0 1 {name=l172 lab=VDDP}
C {lab_pin.sym} 2280 -420 0 0 {name=l173 lab=flg}
C {lab_pin.sym} 2320 -390 0 1 {name=l174 lab=VC}
C {lab_pin.sym} 2320 -420 0 1 {name=l175 lab=VSS}
T {320 units, half the replica density adds about 0.1 V} 2345 -440 0 0 0.20 0.20 {}
T {start hold, en shifted to the vddod domain} 2560 -1480 0 0 0.30 0.30 {}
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
C {lab_pin.sym} 2840 -1260 0 0 {name=l193 lab=EN}
C {lab_pin.sym} 2880 -1230 0 1 {name=l194 lab=VSS}
C {lab_pin.sym} 2880 -1260 0 1 {name=l195 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3080 -1260 0 0 {name=MHLBN L=0.5 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3100 -1290 0 1 {name=l196 lab=hold}
C {lab_pin.sym} 3060 -1260 0 0 {name=l197 lab=enb}
C {lab_pin.sym} 3100 -1230 0 1 {name=l198 lab=VSS}
C {lab_pin.sym} 3100 -1260 0 1 {name=l199 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3360 -1400 0 0 {name=MHOLD L=0.5 W=10 nf=2 mult=10 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3380 -1430 0 1 {name=l200 lab=VDDP}
C {lab_pin.sym} 3340 -1400 0 0 {name=l201 lab=hold}
C {lab_pin.sym} 3380 -1370 0 1 {name=l202 lab=VDDOD}
C {lab_pin.sym} 3380 -1400 0 1 {name=l203 lab=VDDOD}
T {100 um, charges cl to vddp in about 50 ns} 3405 -1420 0 0 0.20 0.20 {}
T {vc ceiling, shunt on when vc + vddp passes 4.45 V} 2560 -1080 0 0 0.30 0.30 {}
C {sky130_fd_pr/res_high_po.sym} 2600 -1000 0 0 {name=RCS1 W=0.69 L=105.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2600 -1030 0 1 {name=l204 lab=VDDP}
C {lab_pin.sym} 2600 -970 0 1 {name=l205 lab=csum}
C {lab_pin.sym} 2580 -1000 0 0 {name=l206 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2760 -1000 0 0 {name=RCS2 W=0.69 L=105.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2760 -1030 0 1 {name=l207 lab=VC}
C {lab_pin.sym} 2760 -970 0 1 {name=l208 lab=csum}
C {lab_pin.sym} 2740 -1000 0 0 {name=l209 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2920 -1000 0 0 {name=RCS3 W=0.69 L=105.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2920 -1030 0 1 {name=l210 lab=csum}
C {lab_pin.sym} 2920 -970 0 1 {name=l211 lab=VSS}
C {lab_pin.sym} 2900 -1000 0 0 {name=l212 lab=VSS}
T {3 x 50k sum} 2965 -1020 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_high_po.sym} 3080 -1000 0 0 {name=RCR1 W=0.69 L=21.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3080 -1030 0 1 {name=l213 lab=VDD}
C {lab_pin.sym} 3080 -970 0 1 {name=l214 lab=cref}
C {lab_pin.sym} 3060 -1000 0 0 {name=l215 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3240 -1000 0 0 {name=RCR2 W=0.69 L=105.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3240 -1030 0 1 {name=l216 lab=cref}
C {lab_pin.sym} 3240 -970 0 1 {name=l217 lab=VSS}
C {lab_pin.sym} 3220 -1000 0 0 {name=l218 lab=VSS}
T {0.824 of vdd, 4.45 V at 1.8 V} 3285 -1020 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_high_po.sym} 2600 -620 0 0 {name=RCB W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2600 -650 0 1 {name=l219 lab=VDD}
C {lab_pin.sym} 2600 -590 0 1 {name=l220 lab=cbn}
C {lab_pin.sym} 2580 -620 0 0 {name=l221 lab=VSS}
T {11 uA tail from vdd} 2645 -640 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2760 -480 0 0 {name=MCBD L=2 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2780 -510 0 1 {name=l222 lab=cbn}
C {lab_pin.sym} 2740 -480 0 0 {name=l223 lab=cbn}
C {lab_pin.sym} 2780 -450 0 1 {name=l224 lab=VSS}
C {lab_pin.sym} 2780 -480 0 1 {name=l225 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3130 -480 0 0 {name=MCT L=2 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3150 -510 0 1 {name=l226 lab=ctl}
C {lab_pin.sym} 3110 -480 0 0 {name=l227 lab=cbn}
C {lab_pin.sym} 3150 -450 0 1 {name=l228 lab=VSS}
C {lab_pin.sym} 3150 -480 0 1 {name=l229 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3020 -620 0 0 {name=MCA L=2 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3040 -650 0 1 {name=l230 lab=cda}
C {lab_pin.sym} 3000 -620 0 0 {name=l231 lab=csum}
C {lab_pin.sym} 3040 -590 0 1 {name=l232 lab=ctl}
C {lab_pin.sym} 3040 -620 0 1 {name=l233 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3240 -620 0 0 {name=MCB L=2 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3260 -650 0 1 {name=l234 lab=cov}
C {lab_pin.sym} 3220 -620 0 0 {name=l235 lab=cref}
C {lab_pin.sym} 3260 -590 0 1 {name=l236 lab=ctl}
C {lab_pin.sym} 3260 -620 0 1 {name=l237 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3020 -780 0 0 {name=MCDP L=2 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3040 -810 0 1 {name=l238 lab=VDDP}
C {lab_pin.sym} 3000 -780 0 0 {name=l239 lab=cda}
C {lab_pin.sym} 3040 -750 0 1 {name=l240 lab=cda}
C {lab_pin.sym} 3040 -780 0 1 {name=l241 lab=VDDP}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3240 -780 0 0 {name=MCMP L=2 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3260 -810 0 1 {name=l242 lab=VDDP}
C {lab_pin.sym} 3220 -780 0 0 {name=l243 lab=cda}
C {lab_pin.sym} 3260 -750 0 1 {name=l244 lab=cov}
C {lab_pin.sym} 3260 -780 0 1 {name=l245 lab=VDDP}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3500 -620 0 0 {name=MCEIL L=0.5 W=10 nf=2 mult=30 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3520 -650 0 1 {name=l246 lab=VC}
C {lab_pin.sym} 3480 -620 0 0 {name=l247 lab=cov}
C {lab_pin.sym} 3520 -590 0 1 {name=l248 lab=VSS}
C {lab_pin.sym} 3520 -620 0 1 {name=l249 lab=VSS}
T {sinks the series device at full drive} 3545 -640 0 0 0.20 0.20 {}
