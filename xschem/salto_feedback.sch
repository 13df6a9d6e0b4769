v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -1400 0 0 {name=p1 lab=VDDP}
C {iopin.sym} -400 -1360 0 0 {name=p2 lab=VDD}
C {iopin.sym} -400 -1320 0 0 {name=p3 lab=VSS}
C {iopin.sym} -400 -1280 0 0 {name=p4 lab=VDDOD}
C {ipin.sym} -400 -1240 0 0 {name=p5 lab=SENSE}
C {ipin.sym} -400 -1200 0 0 {name=p6 lab=VREF}
C {iopin.sym} -400 -1160 0 0 {name=p7 lab=IBOTA}
C {ipin.sym} -400 -1120 0 0 {name=p8 lab=LOOP_ON}
C {opin.sym} -400 -1080 0 0 {name=p9 lab=VG}
C {iopin.sym} -400 -1040 0 0 {name=p10 lab=FLI}
T {matched dividers, k = 11/13; vddod tap sinks i1} -40 -1480 0 0 0.30 0.30 {}
C {sky130_fd_pr/res_high_po.sym} 0 -1400 0 0 {name=RA1 W=1.41 L=85.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -1430 0 1 {name=l10 lab=VDDOD}
C {lab_pin.sym} 0 -1370 0 1 {name=l11 lab=ra1}
C {lab_pin.sym} -20 -1400 0 0 {name=l12 lab=VSS}
T {r2 = 2 units, 20k each} 45 -1420 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_high_po.sym} 100 -1400 0 0 {name=RA2 W=1.41 L=85.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 -1430 0 1 {name=l13 lab=ra1}
C {lab_pin.sym} 100 -1370 0 1 {name=l14 lab=fa}
C {lab_pin.sym} 80 -1400 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 -1400 0 0 {name=RA3 W=1.41 L=85.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -1430 0 1 {name=l16 lab=fa}
C {lab_pin.sym} 200 -1370 0 1 {name=l17 lab=rab1}
C {lab_pin.sym} 180 -1400 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 -1400 0 0 {name=RA4 W=1.41 L=85.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -1430 0 1 {name=l19 lab=rab1}
C {lab_pin.sym} 300 -1370 0 1 {name=l20 lab=rab2}
C {lab_pin.sym} 280 -1400 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 -1400 0 0 {name=RA5 W=1.41 L=85.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -1430 0 1 {name=l22 lab=rab2}
C {lab_pin.sym} 400 -1370 0 1 {name=l23 lab=rab3}
C {lab_pin.sym} 380 -1400 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 500 -1400 0 0 {name=RA6 W=1.41 L=85.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 -1430 0 1 {name=l25 lab=rab3}
C {lab_pin.sym} 500 -1370 0 1 {name=l26 lab=rab4}
C {lab_pin.sym} 480 -1400 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 -1400 0 0 {name=RA7 W=1.41 L=85.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -1430 0 1 {name=l28 lab=rab4}
C {lab_pin.sym} 600 -1370 0 1 {name=l29 lab=rab5}
C {lab_pin.sym} 580 -1400 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 -1400 0 0 {name=RA8 W=1.41 L=85.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 -1430 0 1 {name=l31 lab=rab5}
C {lab_pin.sym} 700 -1370 0 1 {name=l32 lab=rab6}
C {lab_pin.sym} 680 -1400 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 -1400 0 0 {name=RA9 W=1.41 L=85.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -1430 0 1 {name=l34 lab=rab6}
C {lab_pin.sym} 800 -1370 0 1 {name=l35 lab=rab7}
C {lab_pin.sym} 780 -1400 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 -1400 0 0 {name=RA10 W=1.41 L=85.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 -1430 0 1 {name=l37 lab=rab7}
C {lab_pin.sym} 900 -1370 0 1 {name=l38 lab=rab8}
C {lab_pin.sym} 880 -1400 0 0 {name=l39 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -1200 0 0 {name=RA11 W=1.41 L=85.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -1230 0 1 {name=l40 lab=rab8}
C {lab_pin.sym} 0 -1170 0 1 {name=l41 lab=rab9}
C {lab_pin.sym} -20 -1200 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 100 -1200 0 0 {name=RA12 W=1.41 L=85.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 -1230 0 1 {name=l43 lab=rab9}
C {lab_pin.sym} 100 -1170 0 1 {name=l44 lab=rab10}
C {lab_pin.sym} 80 -1200 0 0 {name=l45 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 -1200 0 0 {name=RA13 W=1.41 L=85.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -1230 0 1 {name=l46 lab=rab10}
C {lab_pin.sym} 200 -1170 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 180 -1200 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -900 0 0 {name=RB1 W=1.41 L=85.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -930 0 1 {name=l49 lab=SENSE}
C {lab_pin.sym} 0 -870 0 1 {name=l50 lab=rb1}
C {lab_pin.sym} -20 -900 0 0 {name=l51 lab=VSS}
T {sense divider, same units} 45 -920 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_high_po.sym} 100 -900 0 0 {name=RB2 W=1.41 L=85.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 -930 0 1 {name=l52 lab=rb1}
C {lab_pin.sym} 100 -870 0 1 {name=l53 lab=fb}
C {lab_pin.sym} 80 -900 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 -900 0 0 {name=RB3 W=1.41 L=85.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -930 0 1 {name=l55 lab=fb}
C {lab_pin.sym} 200 -870 0 1 {name=l56 lab=rbb1}
C {lab_pin.sym} 180 -900 0 0 {name=l57 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 -900 0 0 {name=RB4 W=1.41 L=85.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -930 0 1 {name=l58 lab=rbb1}
C {lab_pin.sym} 300 -870 0 1 {name=l59 lab=rbb2}
C {lab_pin.sym} 280 -900 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 -900 0 0 {name=RB5 W=1.41 L=85.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -930 0 1 {name=l61 lab=rbb2}
C {lab_pin.sym} 400 -870 0 1 {name=l62 lab=rbb3}
C {lab_pin.sym} 380 -900 0 0 {name=l63 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 500 -900 0 0 {name=RB6 W=1.41 L=85.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 -930 0 1 {name=l64 lab=rbb3}
C {lab_pin.sym} 500 -870 0 1 {name=l65 lab=rbb4}
C {lab_pin.sym} 480 -900 0 0 {name=l66 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 -900 0 0 {name=RB7 W=1.41 L=85.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -930 0 1 {name=l67 lab=rbb4}
C {lab_pin.sym} 600 -870 0 1 {name=l68 lab=rbb5}
C {lab_pin.sym} 580 -900 0 0 {name=l69 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 -900 0 0 {name=RB8 W=1.41 L=85.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 -930 0 1 {name=l70 lab=rbb5}
C {lab_pin.sym} 700 -870 0 1 {name=l71 lab=rbb6}
C {lab_pin.sym} 680 -900 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 -900 0 0 {name=RB9 W=1.41 L=85.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -930 0 1 {name=l73 lab=rbb6}
C {lab_pin.sym} 800 -870 0 1 {name=l74 lab=rbb7}
C {lab_pin.sym} 780 -900 0 0 {name=l75 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 -900 0 0 {name=RB10 W=1.41 L=85.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 -930 0 1 {name=l76 lab=rbb7}
C {lab_pin.sym} 900 -870 0 1 {name=l77 lab=rbb8}
C {lab_pin.sym} 880 -900 0 0 {name=l78 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -700 0 0 {name=RB11 W=1.41 L=85.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -730 0 1 {name=l79 lab=rbb8}
C {lab_pin.sym} 0 -670 0 1 {name=l80 lab=rbb9}
C {lab_pin.sym} -20 -700 0 0 {name=l81 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 100 -700 0 0 {name=RB12 W=1.41 L=85.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 -730 0 1 {name=l82 lab=rbb9}
C {lab_pin.sym} 100 -670 0 1 {name=l83 lab=rbb10}
C {lab_pin.sym} 80 -700 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 -700 0 0 {name=RB13 W=1.41 L=85.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -730 0 1 {name=l85 lab=rbb10}
C {lab_pin.sym} 200 -670 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 180 -700 0 0 {name=l87 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -900 0 0 {name=CSF model=cap_mim_m3_1 W=30 L=26 MF=6 spiceprefix=X}
C {lab_pin.sym} 1200 -930 0 1 {name=l88 lab=fb}
C {lab_pin.sym} 1200 -870 0 1 {name=l89 lab=VSS}
T {9.5 pF, 500 kHz with 34k} 1245 -920 0 0 0.20 0.20 {}
T {i1 = vref/r1, soft start over about 0.5 us} -40 -480 0 0 0.30 0.30 {}
C {sky130_fd_pr/res_high_po.sym} 0 -400 0 0 {name=RSS W=0.69 L=105.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -430 0 1 {name=l90 lab=VREF}
C {lab_pin.sym} 0 -370 0 1 {name=l91 lab=vrs}
C {lab_pin.sym} -20 -400 0 0 {name=l92 lab=VSS}
T {50k} 45 -420 0 0 0.20 0.20 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 -340 0 0 {name=CSS model=cap_mim_m3_1 W=30 L=25 MF=2 spiceprefix=X}
C {lab_pin.sym} 160 -370 0 1 {name=l93 lab=vrs}
C {lab_pin.sym} 160 -310 0 1 {name=l94 lab=VSS}
T {3 pF, tau 0.15 us} 205 -360 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 -340 0 0 {name=MSSD L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 -370 0 1 {name=l95 lab=vrs}
C {lab_pin.sym} 340 -340 0 0 {name=l96 lab=lox}
C {lab_pin.sym} 380 -310 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 380 -340 0 1 {name=l98 lab=VSS}
T {held at 0 until loop_on} 405 -360 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -460 0 0 {name=MVIT L=2 W=10 nf=1 mult=2 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 -490 0 1 {name=l99 lab=VDDP}
C {lab_pin.sym} 680 -460 0 0 {name=l100 lab=IBOTA}
C {lab_pin.sym} 720 -430 0 1 {name=l101 lab=vis}
C {lab_pin.sym} 720 -460 0 1 {name=l102 lab=VDDP}
T {10 uA} 745 -480 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -300 0 0 {name=M_VIFB L=2 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l103 lab=vis}
C {lab_pin.sym} 580 -300 0 0 {name=l104 lab=vifb}
C {lab_pin.sym} 620 -270 0 1 {name=l105 lab=vid}
C {lab_pin.sym} 620 -300 0 1 {name=l106 lab=VDDP}
T {strong inversion, bulk on vddp: vis sits high} 645 -320 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 820 -300 0 0 {name=M_VIREF L=2 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 840 -330 0 1 {name=l107 lab=vis}
C {lab_pin.sym} 800 -300 0 0 {name=l108 lab=vrs}
C {lab_pin.sym} 840 -270 0 1 {name=l109 lab=vo1}
C {lab_pin.sym} 840 -300 0 1 {name=l110 lab=VDDP}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -140 0 0 {name=MVIL1 L=2 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -170 0 1 {name=l111 lab=vid}
C {lab_pin.sym} 580 -140 0 0 {name=l112 lab=vid}
C {lab_pin.sym} 620 -110 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} 620 -140 0 1 {name=l114 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 820 -140 0 0 {name=MVIL2 L=2 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 840 -170 0 1 {name=l115 lab=vo1}
C {lab_pin.sym} 800 -140 0 0 {name=l116 lab=vid}
C {lab_pin.sym} 840 -110 0 1 {name=l117 lab=VSS}
C {lab_pin.sym} 840 -140 0 1 {name=l118 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 -460 0 0 {name=MVI2L L=2 W=10 nf=1 mult=2 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 -490 0 1 {name=l119 lab=VDDP}
C {lab_pin.sym} 1020 -460 0 0 {name=l120 lab=IBOTA}
C {lab_pin.sym} 1060 -430 0 1 {name=l121 lab=vio}
C {lab_pin.sym} 1060 -460 0 1 {name=l122 lab=VDDP}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 -140 0 0 {name=MVI2 L=2 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 -170 0 1 {name=l123 lab=vio}
C {lab_pin.sym} 1020 -140 0 0 {name=l124 lab=vo1}
C {lab_pin.sym} 1060 -110 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 1060 -140 0 1 {name=l126 lab=VSS}
T {same density as mvil1} 1085 -160 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_high_po.sym} 1040 -300 0 0 {name=RVZ W=1.41 L=85.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 -330 0 1 {name=l127 lab=vo1}
C {lab_pin.sym} 1040 -270 0 1 {name=l128 lab=vcz}
C {lab_pin.sym} 1020 -300 0 0 {name=l129 lab=VSS}
T {cancels the rhp zero} 1085 -320 0 0 0.20 0.20 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 -100 0 0 {name=CVI model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 1180 -130 0 1 {name=l130 lab=vcz}
C {lab_pin.sym} 1180 -70 0 1 {name=l131 lab=vio}
T {0.5 pF miller} 1225 -120 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 -300 0 0 {name=MI1 L=1 W=20 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 1 {name=l132 lab=fa}
C {lab_pin.sym} 1380 -300 0 0 {name=l133 lab=vio}
C {lab_pin.sym} 1420 -270 0 1 {name=l134 lab=vifb}
C {lab_pin.sym} 1420 -300 0 1 {name=l135 lab=VSS}
T {i1 sink, body on the substrate; the v-to-i loop absorbs its body effect} 1445 -320 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_high_po.sym} 1380 -100 0 0 {name=RV1 W=1.41 L=85.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1380 -130 0 1 {name=l136 lab=vifb}
C {lab_pin.sym} 1380 -70 0 1 {name=l137 lab=rv}
C {lab_pin.sym} 1360 -100 0 0 {name=l138 lab=VSS}
T {r1 = 2 units} 1425 -120 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_high_po.sym} 1380 20 0 0 {name=RV2 W=1.41 L=85.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1380 -10 0 1 {name=l139 lab=rv}
C {lab_pin.sym} 1380 50 0 1 {name=l140 lab=VSS}
C {lab_pin.sym} 1360 20 0 0 {name=l141 lab=VSS}
T {bias, ibota 20 uA into a pmos diode} 1660 -1480 0 0 0.30 0.30 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1700 -1400 0 0 {name=MBD L=2 W=10 nf=1 mult=4 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1720 -1430 0 1 {name=l142 lab=VDDP}
C {lab_pin.sym} 1680 -1400 0 0 {name=l143 lab=IBOTA}
C {lab_pin.sym} 1720 -1370 0 1 {name=l144 lab=IBOTA}
C {lab_pin.sym} 1720 -1400 0 1 {name=l145 lab=VDDP}
T {4 units} 1745 -1420 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1920 -1400 0 0 {name=MBN L=2 W=10 nf=1 mult=2 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1940 -1430 0 1 {name=l146 lab=VDDP}
C {lab_pin.sym} 1900 -1400 0 0 {name=l147 lab=IBOTA}
C {lab_pin.sym} 1940 -1370 0 1 {name=l148 lab=nb}
C {lab_pin.sym} 1940 -1400 0 1 {name=l149 lab=VDDP}
T {10 uA} 1965 -1420 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1920 -1220 0 0 {name=MBND L=2 W=10 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1940 -1250 0 1 {name=l150 lab=nb}
C {lab_pin.sym} 1900 -1220 0 0 {name=l151 lab=nb}
C {lab_pin.sym} 1940 -1190 0 1 {name=l152 lab=VSS}
C {lab_pin.sym} 1940 -1220 0 1 {name=l153 lab=VSS}
T {two-stage miller ota, degenerated nmos pair} 1660 -1080 0 0 0.30 0.30 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1700 -1000 0 0 {name=MLD L=2 W=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1720 -1030 0 1 {name=l154 lab=VDDP}
C {lab_pin.sym} 1680 -1000 0 0 {name=l155 lab=o1d}
C {lab_pin.sym} 1720 -970 0 1 {name=l156 lab=o1d}
C {lab_pin.sym} 1720 -1000 0 1 {name=l157 lab=VDDP}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1920 -1000 0 0 {name=MLO L=2 W=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1940 -1030 0 1 {name=l158 lab=VDDP}
C {lab_pin.sym} 1900 -1000 0 0 {name=l159 lab=o1d}
C {lab_pin.sym} 1940 -970 0 1 {name=l160 lab=o1}
C {lab_pin.sym} 1940 -1000 0 1 {name=l161 lab=VDDP}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 -820 0 0 {name=MINS L=1 W=10 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1720 -850 0 1 {name=l162 lab=o1d}
C {lab_pin.sym} 1680 -820 0 0 {name=l163 lab=fb}
C {lab_pin.sym} 1720 -790 0 1 {name=l164 lab=sa}
C {lab_pin.sym} 1720 -820 0 1 {name=l165 lab=VSS}
T {sense side} 1745 -840 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1920 -820 0 0 {name=MINF L=1 W=10 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1940 -850 0 1 {name=l166 lab=o1}
C {lab_pin.sym} 1900 -820 0 0 {name=l167 lab=fa}
C {lab_pin.sym} 1940 -790 0 1 {name=l168 lab=sb}
C {lab_pin.sym} 1940 -820 0 1 {name=l169 lab=VSS}
T {vddod side} 1965 -840 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_high_po.sym} 1810 -700 0 0 {name=RDEG W=1.41 L=200.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1810 -730 0 1 {name=l170 lab=sa}
C {lab_pin.sym} 1810 -670 0 1 {name=l171 lab=sb}
C {lab_pin.sym} 1790 -700 0 0 {name=l172 lab=VSS}
T {46k, gm1 near 30 uS} 1855 -720 0 0 0.20 0.20 {}
T {20 uA a side: the first stage's current into cc sets vg's slew} 1745 -600 0 0 0.20 0.20 {}
T {w = 8 holds o1 where it was at twice the current} 1745 -1020 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 -580 0 0 {name=MTA L=2 W=10 nf=1 mult=2 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1720 -610 0 1 {name=l173 lab=sa}
C {lab_pin.sym} 1680 -580 0 0 {name=l174 lab=nb}
C {lab_pin.sym} 1720 -550 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 1720 -580 0 1 {name=l176 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1920 -580 0 0 {name=MTB L=2 W=10 nf=1 mult=2 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1940 -610 0 1 {name=l177 lab=sb}
C {lab_pin.sym} 1900 -580 0 0 {name=l178 lab=nb}
C {lab_pin.sym} 1940 -550 0 1 {name=l179 lab=VSS}
C {lab_pin.sym} 1940 -580 0 1 {name=l180 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 -1000 0 0 {name=M2 L=2 W=4 nf=1 mult=8 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 -1030 0 1 {name=l181 lab=VDDP}
C {lab_pin.sym} 2180 -1000 0 0 {name=l182 lab=o1}
C {lab_pin.sym} 2220 -970 0 1 {name=l183 lab=VG}
C {lab_pin.sym} 2220 -1000 0 1 {name=l184 lab=VDDP}
T {4x mlo, 80 uA} 2245 -1020 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 -580 0 0 {name=MS2 L=2 W=10 nf=1 mult=8 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 -610 0 1 {name=l185 lab=VG}
C {lab_pin.sym} 2180 -580 0 0 {name=l186 lab=nb}
C {lab_pin.sym} 2220 -550 0 1 {name=l187 lab=VSS}
C {lab_pin.sym} 2220 -580 0 1 {name=l188 lab=VSS}
T {80 uA, twice the sink, with the first stage's current} 2245 -600 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2420 -1100 0 0 {name=MWIND L=1 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2440 -1130 0 1 {name=l254 lab=VDDP}
C {lab_pin.sym} 2400 -1100 0 0 {name=l255 lab=VG}
C {lab_pin.sym} 2440 -1070 0 1 {name=l256 lab=o1}
C {lab_pin.sym} 2440 -1100 0 1 {name=l257 lab=VSS}
T {keeps o1 from winding up; l = 1 so vg still turns the series device off} 2465 -1120 0 0 0.20 0.20 {}
T {floor current past its threshold, from salto_pump} 2060 -1480 0 0 0.30 0.30 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 -1400 0 0 {name=MFSD L=1 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2120 -1430 0 1 {name=l2001 lab=VDDP}
C {lab_pin.sym} 2080 -1400 0 0 {name=l2002 lab=FLI}
C {lab_pin.sym} 2120 -1370 0 1 {name=l2003 lab=FLI}
C {lab_pin.sym} 2120 -1400 0 1 {name=l2004 lab=VDDP}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2300 -1400 0 0 {name=MFSM L=1 W=2 nf=1 mult=8 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2320 -1430 0 1 {name=l2005 lab=VDDP}
C {lab_pin.sym} 2280 -1400 0 0 {name=l2006 lab=FLI}
C {lab_pin.sym} 2320 -1370 0 1 {name=l2007 lab=cz}
C {lab_pin.sym} 2320 -1400 0 1 {name=l2008 lab=VDDP}
T {8 units into cz, past rz, so vg integrates it: a floor carrying the load turns the series device on} 2345 -1420 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_high_po.sym} 2400 -900 0 0 {name=RZ W=1.41 L=430.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 -930 0 1 {name=l189 lab=o1}
C {lab_pin.sym} 2400 -870 0 1 {name=l190 lab=cz}
C {lab_pin.sym} 2380 -900 0 0 {name=l191 lab=VSS}
T {1.93 pF; with 100k, lhp zero at 0.83 MHz, a third of the crossover} 2445 -920 0 0 0.20 0.20 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -740 0 0 {name=CC model=cap_mim_m3_1 W=30 L=16.05 MF=2 spiceprefix=X}
C {lab_pin.sym} 2400 -770 0 1 {name=l192 lab=cz}
C {lab_pin.sym} 2400 -710 0 1 {name=l193 lab=VG}
T {bottom plate on the driven side} 2445 -760 0 0 0.20 0.20 {}
T {two units: the kit draws at most 30 um a side} 2445 -700 0 0 0.20 0.20 {}
C {capa.sym} 2600 -740 0 0 {name=CCB m=1 value=0.06p}
C {lab_pin.sym} 2600 -770 0 1 {name=l194 lab=VG}
C {lab_pin.sym} 2600 -710 0 1 {name=l195 lab=VSS}
T {bottom-plate estimate, 3%} 2645 -760 0 0 0.20 0.20 {}
T {vg held at vddp until loop_on, in the vddp domain} 2660 -1480 0 0 0.30 0.30 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2700 -1400 0 0 {name=MLOW L=20 W=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2720 -1430 0 1 {name=l196 lab=VDDP}
C {lab_pin.sym} 2680 -1400 0 0 {name=l197 lab=VSS}
C {lab_pin.sym} 2720 -1370 0 1 {name=l198 lab=lox}
C {lab_pin.sym} 2720 -1400 0 1 {name=l199 lab=VDDP}
T {weak pull-up, about 1 uA} 2745 -1420 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 -1240 0 0 {name=MLON L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2720 -1270 0 1 {name=l200 lab=lox}
C {lab_pin.sym} 2680 -1240 0 0 {name=l201 lab=LOOP_ON}
C {lab_pin.sym} 2720 -1210 0 1 {name=l202 lab=VSS}
C {lab_pin.sym} 2720 -1240 0 1 {name=l203 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2920 -1400 0 0 {name=MLOIP L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2940 -1430 0 1 {name=l204 lab=VDDP}
C {lab_pin.sym} 2900 -1400 0 0 {name=l205 lab=lox}
C {lab_pin.sym} 2940 -1370 0 1 {name=l206 lab=lon}
C {lab_pin.sym} 2940 -1400 0 1 {name=l207 lab=VDDP}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2920 -1240 0 0 {name=MLOIN L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2940 -1270 0 1 {name=l208 lab=lon}
C {lab_pin.sym} 2900 -1240 0 0 {name=l209 lab=lox}
C {lab_pin.sym} 2940 -1210 0 1 {name=l210 lab=VSS}
C {lab_pin.sym} 2940 -1240 0 1 {name=l211 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3140 -1400 0 0 {name=MVGPU L=0.5 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3160 -1430 0 1 {name=l212 lab=VDDP}
C {lab_pin.sym} 3120 -1400 0 0 {name=l213 lab=lon}
C {lab_pin.sym} 3160 -1370 0 1 {name=l214 lab=VG}
C {lab_pin.sym} 3160 -1400 0 1 {name=l215 lab=VDDP}
T {overrides ms2} 3185 -1420 0 0 0.20 0.20 {}
T {over-voltage limiter, vddod above 4.33 V pulls vg up} 2660 -980 0 0 0.30 0.30 {}
C {sky130_fd_pr/res_high_po.sym} 2700 -900 0 0 {name=ROVT W=0.69 L=423.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2700 -930 0 1 {name=l216 lab=VDDOD}
C {lab_pin.sym} 2700 -870 0 1 {name=l217 lab=ovt}
C {lab_pin.sym} 2680 -900 0 0 {name=l218 lab=VSS}
T {200k} 2745 -920 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_high_po.sym} 2700 -740 0 0 {name=ROVB W=0.69 L=126.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2700 -770 0 1 {name=l219 lab=ovt}
C {lab_pin.sym} 2700 -710 0 1 {name=l220 lab=VSS}
C {lab_pin.sym} 2680 -740 0 0 {name=l221 lab=VSS}
T {60k} 2745 -760 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 -960 0 0 {name=MOVT L=2 W=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3020 -990 0 1 {name=l222 lab=VDDP}
C {lab_pin.sym} 2980 -960 0 0 {name=l223 lab=IBOTA}
C {lab_pin.sym} 3020 -930 0 1 {name=l224 lab=ovs}
C {lab_pin.sym} 3020 -960 0 1 {name=l225 lab=VDDP}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2900 -800 0 0 {name=MOVA L=2 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2920 -830 0 1 {name=l226 lab=ovs}
C {lab_pin.sym} 2880 -800 0 0 {name=l227 lab=ovt}
C {lab_pin.sym} 2920 -770 0 1 {name=l228 lab=VSS}
C {lab_pin.sym} 2920 -800 0 1 {name=l229 lab=VDDP}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3120 -800 0 0 {name=MOVB L=2 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3140 -830 0 1 {name=l230 lab=ovs}
C {lab_pin.sym} 3100 -800 0 0 {name=l231 lab=VREF}
C {lab_pin.sym} 3140 -770 0 1 {name=l232 lab=ovd}
C {lab_pin.sym} 3140 -800 0 1 {name=l233 lab=VDDP}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3120 -640 0 0 {name=MOVD L=2 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3140 -670 0 1 {name=l234 lab=ovd}
C {lab_pin.sym} 3100 -640 0 0 {name=l235 lab=ovd}
C {lab_pin.sym} 3140 -610 0 1 {name=l236 lab=VSS}
C {lab_pin.sym} 3140 -640 0 1 {name=l237 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3340 -640 0 0 {name=MOVN L=2 W=2 nf=1 mult=2 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3360 -670 0 1 {name=l238 lab=ovg}
C {lab_pin.sym} 3320 -640 0 0 {name=l239 lab=ovd}
C {lab_pin.sym} 3360 -610 0 1 {name=l240 lab=VSS}
C {lab_pin.sym} 3360 -640 0 1 {name=l241 lab=VSS}
T {2x, beats movpu} 3385 -660 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3340 -800 0 0 {name=MOVPU L=2 W=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3360 -830 0 1 {name=l242 lab=VDDP}
C {lab_pin.sym} 3320 -800 0 0 {name=l243 lab=IBOTA}
C {lab_pin.sym} 3360 -770 0 1 {name=l244 lab=ovg}
C {lab_pin.sym} 3360 -800 0 1 {name=l245 lab=VDDP}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3560 -800 0 0 {name=MOVP L=0.5 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3580 -830 0 1 {name=l246 lab=VDDP}
C {lab_pin.sym} 3540 -800 0 0 {name=l247 lab=ovg}
C {lab_pin.sym} 3580 -770 0 1 {name=l248 lab=VG}
C {lab_pin.sym} 3580 -800 0 1 {name=l249 lab=VDDP}
