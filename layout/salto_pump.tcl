# salto_pump: the two halves are mirror images about the centre, so both
# half-cycles see equal wires from the drivers to the bottom plates and from
# the top plates to the switches

set wide {VDDP 2.0 VSS 2.0 VDDOD 2.0 VC 2.0 T1 2.0 T2 2.0 B1 2.0 B2 2.0}
set tracks {VDDP VDD VSS VDDOD VC T1 T2 B1 B2 VG VREF CLKP EN IFLR
    ck ckb lsa lsb ina inb da1 da2 da3 db1 db2 db3 w1 w2 wh hold hla enb run runb rn1 rn2
    dta dtb vsd flg fls fd csum pb ctl cda cov novdd novddb}

set half_a {
    {mim cl_a 30 30 11 11 VDDOD VSS}
    {mim cl_a2 30 30 3 1 VDDOD VSS}
    {mim cvc_a 30 30 2 11 VC VSS}
    {mim cf1 30 30 6 11 T1 B1}
    {mos mtn1 nfet_g5v0d10v5 7.5 0.5 56 T1 T2 VC VSS}
    {mos mtp1 pfet_g5v0d10v5 10 0.5 100 VDDOD T2 T1 w1}
    {mos mwa1 pfet_g5v0d10v5 0.5 1 1 w1 T2 T1 w1}
    {mos mwb1 pfet_g5v0d10v5 20 0.5 1 w1 T1 VDDOD w1}
    {mos mda3n nfet_g5v0d10v5 7 0.5 80 B1 da3 VSS VSS}
    {mos mda3p pfet_g5v0d10v5 9 0.5 200 B1 da3 VDDP VDDP}
    {mos mda2n nfet_g5v0d10v5 10 0.5 10 da3 da2 VSS VSS}
    {mos mda2p pfet_g5v0d10v5 15 0.5 20 da3 da2 VDDP VDDP}
    {mos mda1n nfet_g5v0d10v5 5 0.5 3 da2 da1 VSS VSS}
    {mos mda1p pfet_g5v0d10v5 10 0.5 5 da2 da1 VDDP VDDP}
    {mos mda0n nfet_g5v0d10v5 2 0.5 1 da1 ina VSS VSS}
    {mos mda0p pfet_g5v0d10v5 6 0.5 1 da1 ina VDDP VDDP}
    {mos mstn nfet_g5v0d10v5 2 0.5 1 ina hla T1 VSS}
    {mos mstp pfet_g5v0d10v5 2 0.5 1 ina hold T1 w1}
    {mos msan nfet_g5v0d10v5 2 0.5 1 ina hold lsa VSS}
    {mos msap pfet_g5v0d10v5 2 0.5 1 ina hla lsa w1}
    {mos mxan nfet_g5v0d10v5 2 0.5 1 db1 da1 VSS VSS}
    {mos mxap pfet_g5v0d10v5 6 0.5 1 db1 da1 VDDP VDDP}
    {mos mlsan nfet_g5v0d10v5 8 0.5 1 lsa ck VSS VSS}
    {mos mlka nfet_g5v0d10v5 2 0.5 1 lsa lsb VSS VSS}
    {mos mlsap pfet_g5v0d10v5 6 0.5 1 lsa lsb VDDP VDDP}
    {mos mwp1 pfet_g5v0d10v5 8 0.5 1 w1 novddb VDDP w1}
}

# the B half, in reverse order and mirrored
set half_b {
    {mim cl_b 30 30 11 11 VDDOD VSS}
    {mim cl_b2 30 30 3 1 VDDOD VSS}
    {mim cvc_b 30 30 2 11 VC VSS}
    {mim cf2 30 30 6 11 T2 B2}
    {mos mtn2 nfet_g5v0d10v5 7.5 0.5 56 T2 T1 VC VSS}
    {mos mtp2 pfet_g5v0d10v5 10 0.5 100 VDDOD T1 T2 w2}
    {mos mwa2 pfet_g5v0d10v5 0.5 1 1 w2 T1 T2 w2}
    {mos mwb2 pfet_g5v0d10v5 20 0.5 1 w2 T2 VDDOD w2}
    {mos mdb3n nfet_g5v0d10v5 7 0.5 80 B2 db3 VSS VSS}
    {mos mdb3p pfet_g5v0d10v5 9 0.5 200 B2 db3 VDDP VDDP}
    {mos mdb2n nfet_g5v0d10v5 10 0.5 10 db3 db2 VSS VSS}
    {mos mdb2p pfet_g5v0d10v5 15 0.5 20 db3 db2 VDDP VDDP}
    {mos mdb1n nfet_g5v0d10v5 5 0.5 3 db2 db1 VSS VSS}
    {mos mdb1p pfet_g5v0d10v5 10 0.5 5 db2 db1 VDDP VDDP}
    {mos mdb0n nfet_g5v0d10v5 2 0.5 1 db1 inb VSS VSS}
    {mos mdb0p pfet_g5v0d10v5 6 0.5 1 db1 inb VDDP VDDP}
    {mos msun nfet_g5v0d10v5 2 0.5 1 inb hla T2 VSS}
    {mos msup pfet_g5v0d10v5 2 0.5 1 inb hold T2 w2}
    {mos msbn nfet_g5v0d10v5 2 0.5 1 inb hold lsb VSS}
    {mos msbp pfet_g5v0d10v5 2 0.5 1 inb hla lsb w2}
    {mos mxbn nfet_g5v0d10v5 2 0.5 1 da1 db1 VSS VSS}
    {mos mxbp pfet_g5v0d10v5 6 0.5 1 da1 db1 VDDP VDDP}
    {mos mlsbn nfet_g5v0d10v5 8 0.5 1 lsb ckb VSS VSS}
    {mos mlkb nfet_g5v0d10v5 2 0.5 1 lsb lsa VSS VSS}
    {mos mlsbp pfet_g5v0d10v5 6 0.5 1 lsb lsa VDDP VDDP}
    {mos mwp2 pfet_g5v0d10v5 8 0.5 1 w2 novddb VDDP w2}
}

set centre {
    {mos mckap pfet_01v8 2 0.15 1 ckb CLKP VDD VDD}
    {mos mckan nfet_01v8 1 0.15 1 ckb CLKP VSS VSS}
    {mos mckbp pfet_01v8 2 0.15 1 ck ckb VDD VDD}
    {mos mckbn nfet_01v8 1 0.15 1 ck ckb VSS VSS}
    {mos menip pfet_01v8 2 0.15 1 enb EN VDD VDD}
    {mos menin nfet_01v8 1 0.15 1 enb EN VSS VSS}
    {mos mdtap pfet_01v8 0.42 8 1 dta VSS VDD VDD}
    {mos mdtan nfet_01v8 0.42 0.15 1 dta ck VSS VSS}
    {mos mdtbp pfet_01v8 0.42 8 1 dtb VSS VDD VDD}
    {mos mdtbn nfet_01v8 0.42 0.15 1 dtb ckb VSS VSS}
    {mos mrnp1 pfet_01v8 2 1 1 rn1 dta VDD VDD}
    {mos mrnp2 pfet_01v8 2 1 1 rn2 dtb rn1 VDD}
    {mos mrnp3 pfet_01v8 2 1 1 run enb rn2 VDD}
    {mos mrnna nfet_01v8 1 1 1 run dta VSS VSS}
    {mos mrnnb nfet_01v8 1 1 1 run dtb VSS VSS}
    {mos mrnne nfet_01v8 1 1 1 run enb VSS VSS}
}

# the hold latch and its devices, the VC regulation (series device, floor
# and ceiling) stand at the left end, so that only the clock, the lost-clock
# detector and the run logic lie between the halves, and the clock,
# level-shifter and cross-coupling nets stay short
set regulation {
    {mos mrip pfet_01v8 2 0.15 1 runb run VDD VDD}
    {mos mrin nfet_01v8 1 0.15 1 runb run VSS VSS}
    {mos mhlap pfet_g5v0d10v5 1 0.5 1 hla hold VDDOD VDDOD}
    {mos mhlbp pfet_g5v0d10v5 1 0.5 1 hold hla VDDOD VDDOD}
    {mos mhlan nfet_g5v0d10v5 4 0.5 1 hla run VSS VSS}
    {mos mhlbn nfet_g5v0d10v5 4 0.5 1 hold runb VSS VSS}
    {mos mhold pfet_g5v0d10v5 5 0.5 60 VDDOD hold VDDP wh}
    {mos mhwa pfet_g5v0d10v5 2 0.5 1 wh VDDOD VDDP wh}
    {mos mhwb pfet_g5v0d10v5 2 0.5 1 wh VDDP VDDOD wh}
    {mos mvgh pfet_g5v0d10v5 4 0.5 1 VG hold VDDP VDDP}
    {mos mnvp pfet_g5v0d10v5 0.42 1 1 novdd VDD VDDP VDDP}
    {mos mnvn nfet_g5v0d10v5 1 0.5 1 novdd VDD VSS VSS}
    {mos mhdn nfet_g5v0d10v5 2 0.5 1 hold novdd VSS VSS}
    {mos mnbp pfet_g5v0d10v5 1 0.5 1 novddb novdd wh wh}
    {mos mnbn nfet_g5v0d10v5 1 0.5 1 novddb novdd VSS VSS}
    {mos mser pfet_g5v0d10v5 5 0.5 40 VC VG vsd vsd}
    {resistors rser 5.73 7.53 {{vsd VDDP} {vsd VDDP} {vsd VDDP} {vsd VDDP} {vsd VDDP}
                              {vsd VDDP} {vsd VDDP} {vsd VDDP} {vsd VDDP} {vsd VDDP}}}
    {mos mfld pfet_g5v0d10v5 10 1 1 IFLR IFLR VDDP VDDP}
    {mos mflm pfet_g5v0d10v5 10 1 1 flg IFLR VDDP VDDP}
    {mos mflr nfet_g5v0d10v5 2 0.5 1 flg flg fls VSS}
    {resistor_chain rfl 1.41 40.4 1 VSS fls}
    {mos mfle nfet_g5v0d10v5 5 0.5 16 VDDP VG fd VSS}
    {mos mfl nfet_g5v0d10v5 2 0.5 320 fd flg VC VSS}
    {resistor_chain rcs1 0.69 105 1 csum VDDP}
    {resistor_chain rcs2 0.69 105 1 csum VC}
    {resistor_chain rcs3 0.69 42.4 1 VSS csum}
    {mim ccf 20 20 1 1 csum VSS}
    {resistor_chain rcb 0.35 150 1 VSS pb}
    {mos mcbd pfet_g5v0d10v5 4 2 1 pb pb VDDP VDDP}
    {mos mct pfet_g5v0d10v5 4 2 1 ctl pb VDDP VDDP}
    {mos mca pfet_g5v0d10v5 4 2 1 cda csum ctl ctl}
    {mos mcb pfet_g5v0d10v5 4 2 1 cov VREF ctl ctl}
    {mos mcdn nfet_g5v0d10v5 2 2 1 cda cda VSS VSS}
    {mos mcmn nfet_g5v0d10v5 2 2 1 cov cda VSS VSS}
    {mos mceil nfet_g5v0d10v5 5 0.5 120 VC cov VSS VSS}
}

set pump_row [concat $regulation $half_a $centre]
foreach item [lreverse $half_b] {
    lappend pump_row [concat flip $item]
}
draw_cell salto_pump $pump_row {VDDP VDD VSS CLKP EN VG VC VDDOD IFLR VREF} 0 1

