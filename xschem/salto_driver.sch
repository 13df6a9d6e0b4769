v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -250 -800 0 0 {name=p1 lab=VDDOD}
C {iopin.sym} -250 -760 0 0 {name=p2 lab=VDD}
C {iopin.sym} -250 -720 0 0 {name=p3 lab=VSS}
C {ipin.sym} -400 -680 0 0 {name=p4 lab=INP}
C {ipin.sym} -400 -640 0 0 {name=p5 lab=INN}
C {iopin.sym} -250 -600 0 0 {name=p6 lab=OUT}
C {ipin.sym} -400 -560 0 0 {name=p7 lab=NBDRV}
C {ipin.sym} -400 -520 0 0 {name=p8 lab=ITOT0}
C {ipin.sym} -400 -480 0 0 {name=p9 lab=ITOT1}
C {ipin.sym} -400 -440 0 0 {name=p10 lab=ITOT2}
C {ipin.sym} -400 -400 0 0 {name=p11 lab=ITOT3}
C {ipin.sym} -400 -360 0 0 {name=p12 lab=ITOT4}
C {ipin.sym} -400 -320 0 0 {name=p13 lab=IMOD0}
C {ipin.sym} -400 -280 0 0 {name=p14 lab=IMOD1}
C {ipin.sym} -400 -240 0 0 {name=p15 lab=IMOD2}
C {ipin.sym} -400 -200 0 0 {name=p16 lab=IMOD3}
C {ipin.sym} -400 -160 0 0 {name=p17 lab=IMOD4}
C {iopin.sym} -250 -120 0 0 {name=p18 lab=IFLR}
T {itot mirror on vddod} -20 -1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -900 0 0 {name=MREF L=1.5 W=300 nf=20 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -930 0 1 {name=l1 lab=VDDOD}
C {lab_pin.sym} -20 -900 0 0 {name=l2 lab=pref}
C {lab_pin.sym} 20 -870 0 1 {name=l3 lab=pdrain}
C {lab_pin.sym} 20 -900 0 1 {name=l4 lab=VDDOD}
C {sky130_fd_pr/res_high_po.sym} 150 -820 0 0 {name=RLS W=0.69 L=0.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 150 -850 0 1 {name=l5 lab=pdrain}
C {lab_pin.sym} 150 -790 0 1 {name=l6 lab=pref}
C {lab_pin.sym} 130 -820 0 0 {name=l7 lab=VSS}
T {drops vsd of the reference to about 1 v at 8 ma, as at the output} 170 -790 0 0 0.2 0.2 {}
T {reference, 20 fingers of 15/1.5} 60 -940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 -870 0 0 {name=RD W=0.69 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -900 0 1 {name=l8 lab=pref}
C {lab_pin.sym} 300 -840 0 1 {name=l9 lab=pgate}
C {lab_pin.sym} 280 -870 0 0 {name=l10 lab=VSS}
T {gate filter, about 2k} 370 -900 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -870 0 0 {name=CD model=cap_mim_m3_1 W=30 L=30 MF=10 spiceprefix=X}
C {lab_pin.sym} 500 -900 0 1 {name=l11 lab=pgate}
C {lab_pin.sym} 500 -840 0 1 {name=l12 lab=VDDOD}
T {holds vsg against the cgd kick from out} 520 -820 0 0 0.2 0.2 {}
C {capa.sym} 850 -870 0 0 {name=CBP m=1 value=0.4p}
C {lab_pin.sym} 850 -900 0 1 {name=l13 lab=VDDOD}
C {lab_pin.sym} 850 -840 0 1 {name=l14 lab=VSS}
T {cd bottom-plate} 920 -900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 -900 0 0 {name=MOUT L=1.5 W=2400 nf=160 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 -930 0 1 {name=l15 lab=VDDOD}
C {lab_pin.sym} 1080 -900 0 0 {name=l16 lab=pgate}
C {lab_pin.sym} 1120 -870 0 1 {name=l17 lab=OUT}
C {lab_pin.sym} 1120 -900 0 1 {name=l18 lab=VDDOD}
T {1:8, 160 fingers, l=1.5 for output resistance} 1160 -960 0 0 0.2 0.2 {}
T {saturated down to 0.6 v vsd at 8 ma} 1160 -830 0 0 0.2 0.2 {}
C {capa.sym} 1600 -870 0 0 {name=CWO m=1 value=50f}
C {lab_pin.sym} 1600 -900 0 1 {name=l19 lab=OUT}
C {lab_pin.sym} 1600 -840 0 1 {name=l20 lab=VSS}
T {wire estimate} 1670 -900 0 0 0.2 0.2 {}
T {itot dac, lsb 50 ua into the reference} -20 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -650 0 0 {name=MTC L=0.5 W=40 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -680 0 1 {name=l21 lab=pref}
C {lab_pin.sym} -20 -650 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 20 -620 0 1 {name=l23 lab=tcas}
C {lab_pin.sym} 20 -650 0 1 {name=l24 lab=VSS}
T {cascode, keeps the 1.8 v dac below vdd - vgs} 60 -690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -500 0 0 {name=MTS0 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -530 0 1 {name=l25 lab=tcas}
C {lab_pin.sym} -20 -500 0 0 {name=l26 lab=ITOT0}
C {lab_pin.sym} 20 -470 0 1 {name=l27 lab=t0}
C {lab_pin.sym} 20 -500 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=MTI0 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l29 lab=t0}
C {lab_pin.sym} -20 -400 0 0 {name=l30 lab=NBDRV}
C {lab_pin.sym} 20 -370 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 20 -400 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 220 -500 0 0 {name=MTS1 L=0.15 W=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 -530 0 1 {name=l33 lab=tcas}
C {lab_pin.sym} 200 -500 0 0 {name=l34 lab=ITOT1}
C {lab_pin.sym} 240 -470 0 1 {name=l35 lab=t1}
C {lab_pin.sym} 240 -500 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 220 -400 0 0 {name=MTI1 L=0.5 W=4 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 -430 0 1 {name=l37 lab=t1}
C {lab_pin.sym} 200 -400 0 0 {name=l38 lab=NBDRV}
C {lab_pin.sym} 240 -370 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 240 -400 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 440 -500 0 0 {name=MTS2 L=0.15 W=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 -530 0 1 {name=l41 lab=tcas}
C {lab_pin.sym} 420 -500 0 0 {name=l42 lab=ITOT2}
C {lab_pin.sym} 460 -470 0 1 {name=l43 lab=t2}
C {lab_pin.sym} 460 -500 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 440 -400 0 0 {name=MTI2 L=0.5 W=4 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 -430 0 1 {name=l45 lab=t2}
C {lab_pin.sym} 420 -400 0 0 {name=l46 lab=NBDRV}
C {lab_pin.sym} 460 -370 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 460 -400 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 660 -500 0 0 {name=MTS3 L=0.15 W=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 -530 0 1 {name=l49 lab=tcas}
C {lab_pin.sym} 640 -500 0 0 {name=l50 lab=ITOT3}
C {lab_pin.sym} 680 -470 0 1 {name=l51 lab=t3}
C {lab_pin.sym} 680 -500 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 660 -400 0 0 {name=MTI3 L=0.5 W=4 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 -430 0 1 {name=l53 lab=t3}
C {lab_pin.sym} 640 -400 0 0 {name=l54 lab=NBDRV}
C {lab_pin.sym} 680 -370 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 680 -400 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 880 -500 0 0 {name=MTS4 L=0.15 W=1 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 -530 0 1 {name=l57 lab=tcas}
C {lab_pin.sym} 860 -500 0 0 {name=l58 lab=ITOT4}
C {lab_pin.sym} 900 -470 0 1 {name=l59 lab=t4}
C {lab_pin.sym} 900 -500 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 880 -400 0 0 {name=MTI4 L=0.5 W=4 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 -430 0 1 {name=l61 lab=t4}
C {lab_pin.sym} 860 -400 0 0 {name=l62 lab=NBDRV}
C {lab_pin.sym} 900 -370 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 900 -400 0 1 {name=l64 lab=VSS}
T {the diode's own 4/0.5 unit, 50 ua, so itot tracks imod over corners} 0 -340 0 0 0.2 0.2 {}
T {iflr replica, itot/160} 1180 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -650 0 0 {name=MFC L=0.5 W=5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -680 0 1 {name=l65 lab=IFLR}
C {lab_pin.sym} 1180 -650 0 0 {name=l66 lab=VDD}
C {lab_pin.sym} 1220 -620 0 1 {name=l67 lab=fcas}
C {lab_pin.sym} 1220 -650 0 1 {name=l68 lab=VSS}
T {triode near 0.5 v, the sources stay saturated} 1260 -690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -500 0 0 {name=MFS0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -530 0 1 {name=l69 lab=fcas}
C {lab_pin.sym} 1180 -500 0 0 {name=l70 lab=ITOT0}
C {lab_pin.sym} 1220 -470 0 1 {name=l71 lab=f0}
C {lab_pin.sym} 1220 -500 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -400 0 0 {name=MFI0 L=2 W=0.58 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 1 {name=l73 lab=f0}
C {lab_pin.sym} 1180 -400 0 0 {name=l74 lab=NBDRV}
C {lab_pin.sym} 1220 -370 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1220 -400 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1420 -500 0 0 {name=MFS1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 -530 0 1 {name=l77 lab=fcas}
C {lab_pin.sym} 1400 -500 0 0 {name=l78 lab=ITOT1}
C {lab_pin.sym} 1440 -470 0 1 {name=l79 lab=f1}
C {lab_pin.sym} 1440 -500 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1420 -400 0 0 {name=MFI1 L=2 W=0.58 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 -430 0 1 {name=l81 lab=f1}
C {lab_pin.sym} 1400 -400 0 0 {name=l82 lab=NBDRV}
C {lab_pin.sym} 1440 -370 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1440 -400 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1640 -500 0 0 {name=MFS2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 -530 0 1 {name=l85 lab=fcas}
C {lab_pin.sym} 1620 -500 0 0 {name=l86 lab=ITOT2}
C {lab_pin.sym} 1660 -470 0 1 {name=l87 lab=f2}
C {lab_pin.sym} 1660 -500 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1640 -400 0 0 {name=MFI2 L=2 W=0.58 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 -430 0 1 {name=l89 lab=f2}
C {lab_pin.sym} 1620 -400 0 0 {name=l90 lab=NBDRV}
C {lab_pin.sym} 1660 -370 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1660 -400 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1860 -500 0 0 {name=MFS3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 -530 0 1 {name=l93 lab=fcas}
C {lab_pin.sym} 1840 -500 0 0 {name=l94 lab=ITOT3}
C {lab_pin.sym} 1880 -470 0 1 {name=l95 lab=f3}
C {lab_pin.sym} 1880 -500 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1860 -400 0 0 {name=MFI3 L=0.5 W=1.76 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 -430 0 1 {name=l97 lab=f3}
C {lab_pin.sym} 1840 -400 0 0 {name=l98 lab=NBDRV}
C {lab_pin.sym} 1880 -370 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 1880 -400 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2080 -500 0 0 {name=MFS4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 -530 0 1 {name=l101 lab=fcas}
C {lab_pin.sym} 2060 -500 0 0 {name=l102 lab=ITOT4}
C {lab_pin.sym} 2100 -470 0 1 {name=l103 lab=f4}
C {lab_pin.sym} 2100 -500 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2080 -400 0 0 {name=MFI4 L=0.5 W=1.76 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 -430 0 1 {name=l105 lab=f4}
C {lab_pin.sym} 2060 -400 0 0 {name=l106 lab=NBDRV}
C {lab_pin.sym} 2100 -370 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 2100 -400 0 1 {name=l108 lab=VSS}
T {bits 0 to 2: 0.58/2, 2.5 ua per unit} 1200 -340 0 0 0.2 0.2 {}
T {bits 3 and 4: 1.76/0.5, 20 ua per unit} 1200 -310 0 0 0.2 0.2 {}
T {imod steering} -20 -240 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -100 0 0 {name=MSH L=0.5 W=700 nf=70 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l109 lab=OUT}
C {lab_pin.sym} 280 -100 0 0 {name=l110 lab=INN}
C {lab_pin.sym} 320 -70 0 1 {name=l111 lab=tail}
C {lab_pin.sym} 320 -100 0 1 {name=l112 lab=VSS}
T {shunt side, full steering from 0.72 v pp} 360 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -100 0 0 {name=MDM L=0.5 W=700 nf=70 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l113 lab=dummy}
C {lab_pin.sym} 780 -100 0 0 {name=l114 lab=INP}
C {lab_pin.sym} 820 -70 0 1 {name=l115 lab=tail}
C {lab_pin.sym} 820 -100 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1100 -100 0 0 {name=RDUM W=5.73 L=4 model=res_high_po spiceprefix=X mult=6}
C {lab_pin.sym} 1100 -130 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 1100 -70 0 1 {name=l118 lab=dummy}
C {lab_pin.sym} 1080 -100 0 0 {name=l119 lab=VSS}
T {dummy load, 6 x 300 ohm} 1170 -130 0 0 0.2 0.2 {}
C {capa.sym} 1500 -100 0 0 {name=CWD m=1 value=50f}
C {lab_pin.sym} 1500 -130 0 1 {name=l120 lab=dummy}
C {lab_pin.sym} 1500 -70 0 1 {name=l121 lab=VSS}
T {wire and cn bottom-plate estimate} 1570 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -230 0 0 {name=CN model=cap_mim_m3_1 W=18 L=18 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 -260 0 1 {name=l122 lab=pgate}
C {lab_pin.sym} 1100 -200 0 1 {name=l123 lab=dummy}
T {cancels the cgd kick of mout, dummy swings against out} 1130 -230 0 0 0.2 0.2 {}
C {capa.sym} 1900 -100 0 0 {name=CWT m=1 value=50f}
C {lab_pin.sym} 1900 -130 0 1 {name=l124 lab=tail}
C {lab_pin.sym} 1900 -70 0 1 {name=l125 lab=VSS}
T {wire estimate} 1970 -130 0 0 0.2 0.2 {}
T {imod dac, lsb 0.25 ma as the pair tail} -20 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MMS0 L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l126 lab=tail}
C {lab_pin.sym} -20 150 0 0 {name=l127 lab=IMOD0}
C {lab_pin.sym} 20 180 0 1 {name=l128 lab=m0}
C {lab_pin.sym} 20 150 0 1 {name=l129 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=MMI0 L=0.5 W=4 nf=1 mult=5 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l130 lab=m0}
C {lab_pin.sym} -20 250 0 0 {name=l131 lab=NBDRV}
C {lab_pin.sym} 20 280 0 1 {name=l132 lab=VSS}
C {lab_pin.sym} 20 250 0 1 {name=l133 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 220 150 0 0 {name=MMS1 L=0.15 W=8 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 120 0 1 {name=l134 lab=tail}
C {lab_pin.sym} 200 150 0 0 {name=l135 lab=IMOD1}
C {lab_pin.sym} 240 180 0 1 {name=l136 lab=m1}
C {lab_pin.sym} 240 150 0 1 {name=l137 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 220 250 0 0 {name=MMI1 L=0.5 W=4 nf=1 mult=10 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 220 0 1 {name=l138 lab=m1}
C {lab_pin.sym} 200 250 0 0 {name=l139 lab=NBDRV}
C {lab_pin.sym} 240 280 0 1 {name=l140 lab=VSS}
C {lab_pin.sym} 240 250 0 1 {name=l141 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 440 150 0 0 {name=MMS2 L=0.15 W=8 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 120 0 1 {name=l142 lab=tail}
C {lab_pin.sym} 420 150 0 0 {name=l143 lab=IMOD2}
C {lab_pin.sym} 460 180 0 1 {name=l144 lab=m2}
C {lab_pin.sym} 460 150 0 1 {name=l145 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 440 250 0 0 {name=MMI2 L=0.5 W=4 nf=1 mult=20 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 220 0 1 {name=l146 lab=m2}
C {lab_pin.sym} 420 250 0 0 {name=l147 lab=NBDRV}
C {lab_pin.sym} 460 280 0 1 {name=l148 lab=VSS}
C {lab_pin.sym} 460 250 0 1 {name=l149 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 660 150 0 0 {name=MMS3 L=0.15 W=8 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 120 0 1 {name=l150 lab=tail}
C {lab_pin.sym} 640 150 0 0 {name=l151 lab=IMOD3}
C {lab_pin.sym} 680 180 0 1 {name=l152 lab=m3}
C {lab_pin.sym} 680 150 0 1 {name=l153 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 660 250 0 0 {name=MMI3 L=0.5 W=4 nf=1 mult=40 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 220 0 1 {name=l154 lab=m3}
C {lab_pin.sym} 640 250 0 0 {name=l155 lab=NBDRV}
C {lab_pin.sym} 680 280 0 1 {name=l156 lab=VSS}
C {lab_pin.sym} 680 250 0 1 {name=l157 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 880 150 0 0 {name=MMS4 L=0.15 W=8 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 120 0 1 {name=l158 lab=tail}
C {lab_pin.sym} 860 150 0 0 {name=l159 lab=IMOD4}
C {lab_pin.sym} 900 180 0 1 {name=l160 lab=m4}
C {lab_pin.sym} 900 150 0 1 {name=l161 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 880 250 0 0 {name=MMI4 L=0.5 W=4 nf=1 mult=80 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 220 0 1 {name=l162 lab=m4}
C {lab_pin.sym} 860 250 0 0 {name=l163 lab=NBDRV}
C {lab_pin.sym} 900 280 0 1 {name=l164 lab=VSS}
C {lab_pin.sym} 900 250 0 1 {name=l165 lab=VSS}
T {5 units of 4/0.5 per lsb} 0 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 250 0 0 {name=CNB model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 220 0 1 {name=l166 lab=NBDRV}
C {lab_pin.sym} 1200 280 0 1 {name=l167 lab=VSS}
T {nbdrv decoupling} 1270 220 0 0 0.2 0.2 {}
