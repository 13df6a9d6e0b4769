# the OTA's inputs lie between quiet tracks, VSS between them, and VG runs
# among the OTA's own output nodes, far from both
set tracks {VDDP VDD VDDOD SENSE fb VSS fa VREF IBOTA LOOP_ON
    ra1 rb1 rab1 rab2 rab3 rab4 rab5 rab6 rab7 rab8 rab9 rab10
    rbb1 rbb2 rbb3 rbb4 rbb5 rbb6 rbb7 rbb8 rbb9 rbb10 rv vifb vcz vo1
    vrs lox vis vid vio nb o1d o1 cz VG ovg sa sb lon ovt ovs ovd}
# matched dividers, R1 and R2 interleaved, dummies at both ends
set divider {dummy}
foreach a {{ra1 VDDOD} {fa ra1} {rab1 fa} {rab2 rab1} {rab3 rab2} {rab4 rab3} {rab5 rab4}
           {rab6 rab5} {rab7 rab6} {rab8 rab7} {rab9 rab8} {rab10 rab9} {VSS rab10}} \
        b {{rb1 SENSE} {fb rb1} {rbb1 fb} {rbb2 rbb1} {rbb3 rbb2} {rbb4 rbb3} {rbb5 rbb4}
           {rbb6 rbb5} {rbb7 rbb6} {rbb8 rbb7} {rbb9 rbb8} {rbb10 rbb9} {VSS rbb10}} {
    lappend divider $a $b
    if {$a eq {fa ra1}} {
        lappend divider {rv vifb} {VSS rv}
    }
}
lappend divider {vcz vo1} dummy

# input pair split for a common centroid, a b b a
set feedback_row [list \
    [list resistors rdiv 1.41 85.5 $divider] \
    {resistor_chain rss 0.69 52.5 2 vrs VREF} \
    {resistor_chain rdeg 1.41 100 2 sb sa} \
    {resistor_chain rz 1.41 86 5 cz o1} \
    {resistor_chain rovt 0.69 84.6 5 ovt VDDOD} \
    {resistor_chain rovb 0.69 63.15 2 VSS ovt} \
    {mos mssd nfet_g5v0d10v5 1 0.5 1 vrs lox VSS VSS} \
    {mos mvit pfet_g5v0d10v5 10 2 2 vis IBOTA VDDP VDDP} \
    {mos m_vifb pfet_g5v0d10v5 2 2 1 vid vifb vis VDDP} \
    {mos m_viref pfet_g5v0d10v5 2 2 1 vo1 vrs vis VDDP} \
    {mos mvil1 nfet_g5v0d10v5 2 2 1 vid vid VSS VSS} \
    {mos mvil2 nfet_g5v0d10v5 2 2 1 vo1 vid VSS VSS} \
    {mos mvi2l pfet_g5v0d10v5 10 2 2 vio IBOTA VDDP VDDP} \
    {mos mvi2 nfet_g5v0d10v5 4 2 1 vio vo1 VSS VSS} \
    {mos mi1 nfet_g5v0d10v5 10 1 2 fa vio vifb VSS} \
    {mos mbd pfet_g5v0d10v5 10 2 4 IBOTA IBOTA VDDP VDDP} \
    {mos mbn pfet_g5v0d10v5 10 2 2 nb IBOTA VDDP VDDP} \
    {mos mbnd nfet_g5v0d10v5 10 2 1 nb nb VSS VSS} \
    {mos mld pfet_g5v0d10v5 4 2 1 o1d o1d VDDP VDDP} \
    {mos mlo pfet_g5v0d10v5 4 2 1 o1 o1d VDDP VDDP} \
    {mos mins_a nfet_g5v0d10v5 5 1 1 o1d fb sa VSS} \
    {mos minf_a nfet_g5v0d10v5 5 1 1 o1 fa sb VSS} \
    {mos minf_b nfet_g5v0d10v5 5 1 1 o1 fa sb VSS} \
    {mos mins_b nfet_g5v0d10v5 5 1 1 o1d fb sa VSS} \
    {mos mta nfet_g5v0d10v5 10 2 1 sa nb VSS VSS} \
    {mos mtb nfet_g5v0d10v5 10 2 1 sb nb VSS VSS} \
    {mos m2 pfet_g5v0d10v5 4 2 4 VG o1 VDDP VDDP} \
    {mos ms2 nfet_g5v0d10v5 10 2 4 VG nb VSS VSS} \
    {mos mwind nfet_g5v0d10v5 2 1 1 VDDP VG o1 VSS} \
    {mos mlow pfet_g5v0d10v5 0.5 20 1 lox VSS VDDP VDDP} \
    {mos mlon nfet_g5v0d10v5 2 0.5 1 lox LOOP_ON VSS VSS} \
    {mos mloip pfet_g5v0d10v5 1 0.5 1 lon lox VDDP VDDP} \
    {mos mloin nfet_g5v0d10v5 1 0.5 1 lon lox VSS VSS} \
    {mos mvgpu pfet_g5v0d10v5 4 0.5 1 VG lon VDDP VDDP} \
    {mos movt pfet_g5v0d10v5 10 2 1 ovs IBOTA VDDP VDDP} \
    {mos mova pfet_g5v0d10v5 2 2 1 VSS ovt ovs VDDP} \
    {mos movb pfet_g5v0d10v5 2 2 1 ovd VREF ovs VDDP} \
    {mos movd nfet_g5v0d10v5 2 2 1 ovd ovd VSS VSS} \
    {mos movn nfet_g5v0d10v5 2 2 2 ovg ovd VSS VSS} \
    {mos movpu pfet_g5v0d10v5 10 2 1 ovg IBOTA VDDP VDDP} \
    {mos movp pfet_g5v0d10v5 4 0.5 1 VG ovg VDDP VDDP} \
    {mim ccomp 30 21.4 1 1 cz VG} \
    {mim cvi 15 15 1 1 vcz vio} \
    {mim css 30 25 2 1 vrs VSS} \
    {mim csf 30 26 6 1 fb VSS}]

set wide {}
# the feedback's substrate ring keeps the pump's injected current out of
# the dividers and the OTA
draw_cell salto_feedback $feedback_row {VDDP VDD VSS VDDOD SENSE VREF IBOTA LOOP_ON VG} 1

