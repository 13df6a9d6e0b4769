# the OTA's inputs lie either side of VSS between quiet nets, and VG runs
# among the OTA's own nodes, six tracks from fb; VDDP and VDD stand apart
# for salto_core's routes
set tracks {VDDP IBOTA VDD LOOP_ON VDDOD SENSE sb sa VG cz FLI vio vo1 ovt vrs fb VSS fa VREF vifb o1
    ra1 rb1 rab1 rab2 rab3 rab4 rab5 rab6 rab7 rab8 rab9 rab10
    rbb1 rbb2 rbb3 rbb4 rbb5 rbb6 rbb7 rbb8 rbb9 rbb10 rv vcz
    lox vis vid nb o1d ovg lon ovs ovd}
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

# lower row: resistors and capacitor arrays, which rise to the tracks above
# them; the filter capacitor on fb stands in two rows of three
set lower [list \
    [list resistors rdiv 1.41 85.5 $divider] \
    {resistor_chain rss 0.69 52.5 2 vrs VREF} \
    {resistor_chain rdeg 1.41 100 2 sb sa} \
    {resistor_chain rz 1.41 86 5 cz o1} \
    {resistor_chain rovt 0.69 84.6 5 ovt VDDOD} \
    {resistor_chain rovb 0.69 63.15 2 VSS ovt} \
    {mim csf 30 26 3 2 fb VSS} \
    {mim css 30 25 1 2 vrs VSS} \
    {mim ccomp 30 16.05 2 1 cz VG} \
    {mim cvi 15 15 1 1 vcz vio}]

# upper row: transistors, above the tracks and wired down to them. The
# input pair, split a b b a for a common centroid, and MI1 stand over the
# divider, so fa's track stays short.
set upper {
    {mos mi1 nfet_g5v0d10v5 10 1 2 fa vio vifb VSS}
    {mos mins_a nfet_g5v0d10v5 5 1 1 o1d fb sa VSS}
    {mos minf_a nfet_g5v0d10v5 5 1 1 o1 fa sb VSS}
    {mos minf_b nfet_g5v0d10v5 5 1 1 o1 fa sb VSS}
    {mos mins_b nfet_g5v0d10v5 5 1 1 o1d fb sa VSS}
    {mos mta nfet_g5v0d10v5 10 2 2 sa nb VSS VSS}
    {mos mtb nfet_g5v0d10v5 10 2 2 sb nb VSS VSS}
    {mos mld pfet_g5v0d10v5 8 2 1 o1d o1d VDDP VDDP}
    {mos mlo pfet_g5v0d10v5 8 2 1 o1 o1d VDDP VDDP}
    {mos m2 pfet_g5v0d10v5 4 2 8 VG o1 VDDP VDDP}
    {mos ms2 nfet_g5v0d10v5 10 2 8 VG nb VSS VSS}
    {mos mbd pfet_g5v0d10v5 10 2 4 IBOTA IBOTA VDDP VDDP}
    {mos mbn pfet_g5v0d10v5 10 2 2 nb IBOTA VDDP VDDP}
    {mos mbnd nfet_g5v0d10v5 10 2 1 nb nb VSS VSS}
    {mos mwind nfet_g5v0d10v5 2 1 1 VDDP VG o1 VSS}
    {mos mfsd pfet_g5v0d10v5 2 1 1 FLI FLI VDDP VDDP}
    {mos mfsm pfet_g5v0d10v5 2 1 8 cz FLI VDDP VDDP}
    {mos mvit pfet_g5v0d10v5 10 2 2 vis IBOTA VDDP VDDP}
    {mos m_vifb pfet_g5v0d10v5 2 2 1 vid vifb vis VDDP}
    {mos m_viref pfet_g5v0d10v5 2 2 1 vo1 vrs vis VDDP}
    {mos mvil1 nfet_g5v0d10v5 2 2 1 vid vid VSS VSS}
    {mos mvil2 nfet_g5v0d10v5 2 2 1 vo1 vid VSS VSS}
    {mos mvi2l pfet_g5v0d10v5 10 2 2 vio IBOTA VDDP VDDP}
    {mos mvi2 nfet_g5v0d10v5 4 2 1 vio vo1 VSS VSS}
    {mos mssd nfet_g5v0d10v5 1 0.5 1 vrs lox VSS VSS}
    {mos mlow pfet_g5v0d10v5 0.5 20 1 lox VSS VDDP VDDP}
    {mos mlon nfet_g5v0d10v5 2 0.5 1 lox LOOP_ON VSS VSS}
    {mos mloip pfet_g5v0d10v5 1 0.5 1 lon lox VDDP VDDP}
    {mos mloin nfet_g5v0d10v5 1 0.5 1 lon lox VSS VSS}
    {mos mvgpu pfet_g5v0d10v5 4 0.5 1 VG lon VDDP VDDP}
    {mos movt pfet_g5v0d10v5 10 2 1 ovs IBOTA VDDP VDDP}
    {mos mova pfet_g5v0d10v5 2 2 1 VSS ovt ovs VDDP}
    {mos movb pfet_g5v0d10v5 2 2 1 ovd VREF ovs VDDP}
    {mos movd nfet_g5v0d10v5 2 2 1 ovd ovd VSS VSS}
    {mos movn nfet_g5v0d10v5 2 2 2 ovg ovd VSS VSS}
    {mos movpu pfet_g5v0d10v5 10 2 1 ovg IBOTA VDDP VDDP}
    {mos movp pfet_g5v0d10v5 4 0.5 1 VG ovg VDDP VDDP}
}

# risers from below and from above that cross, or that land on one track
# half over each other
proc crossings {risers} {
    set found {}
    foreach a $risers {
        lassign $a net_a xa ya wa
        set ta [track_y $net_a]
        if {$ya > $ta} continue
        foreach b $risers {
            lassign $b net_b xb yb wb
            if {$yb < [track_y $net_b]} continue
            set near [expr {abs($xa - $xb) < ($wa + $wb) / 2.0 + 0.5}]
            if {$net_a eq $net_b} {
                if {$near && abs($xa - $xb) > 0.001} {
                    lappend found "$net_a at $xa"
                }
            } elseif {$near && $ta > [track_y $net_b] - 0.9} {
                lappend found "$net_a/$net_b at $xa"
            }
        }
    }
    return $found
}

proc shifted_risers {risers dx} {
    set moved {}
    foreach r $risers {
        lassign $r net x y width
        lappend moved [list $net [expr {$x + $dx}] $y $width]
    }
    return $moved
}

# two rows about one band of tracks, inside the substrate ring that keeps
# the pump's injected current out of the dividers and the OTA. The upper
# row is drawn once in a scratch cell to learn its risers, then placed at
# the first offset past start where no riser meets one from below.
proc draw_two_rows {name lower upper ports start} {
    global risers arrays footprints tracks spacing
    set band 0
    foreach net $tracks {
        set band [expr {$band + [width_of $net] + 0.2 + $spacing}]
    }
    load ${name}_scratch
    set risers {}
    set footprints {}
    lassign [row $upper 0 0 5.0] right_up top_up
    set upper_risers $risers

    file delete -force $name.mag
    load $name
    set risers {}
    set arrays {}
    set footprints {}
    lassign [row $lower 0 0 5.0] right_low top_low
    set base [expr {$top_low + 3.0}]
    set upper_y [expr {$base + $band + 3.0}]
    set lower_risers $risers

    # nets of the lower row only run lowest and those of the upper row
    # highest, so that risers from below and from above cannot cross
    set below {}
    set above {}
    foreach r $lower_risers {
        dict set below [lindex $r 0] 1
    }
    foreach r $upper_risers {
        dict set above [lindex $r 0] 1
    }
    dict set above VSS 1
    set order {}
    foreach group {lower shared upper} {
        foreach net $tracks {
            set low [dict exists $below $net]
            set high [dict exists $above $net]
            set kind [expr {$low && $high ? "shared" : ($low ? "lower" : "upper")}]
            if {$kind eq $group} { lappend order $net }
        }
    }
    set tracks $order
    layout_tracks $base

    set offset ""
    for {set step 0} {$step < 400} {incr step} {
        set dx [expr {$start + 0.25 * $step}]
        set moved {}
        foreach r [shifted_risers $upper_risers $dx] {
            lassign $r net x y width
            lappend moved [list $net $x [expr {$y + $upper_y}] $width]
        }
        if {[llength [crossings [concat $lower_risers $moved]]] == 0} {
            set offset $dx
            break
        }
    }
    if {$offset eq ""} {
        error "no offset of the upper row keeps its risers clear of the lower row's"
    }
    set risers $lower_risers
    lassign [row $upper $offset $upper_y 5.0] right_up top_up
    guard_ring -3.0 -3.0 [expr {max($right_low, $right_up) - 2.0}] [expr {$top_up + 2.0}]
    set found [crossings $risers]
    if {[llength $found]} {
        error "risers meet: $found"
    }
    draw_risers
    draw_tracks $ports
    save $name
    gds write $name.gds
}

set wide {}
draw_two_rows salto_feedback $lower $upper {VDDP VDD VSS VDDOD SENSE VREF IBOTA LOOP_ON VG FLI} 60.0
