# salto_pump: one device row under a band of metal4 lanes, with the MIM
# arrays above the band. The two halves are mirror images about a vertical
# axis through the run logic and the series device; the ports leave that
# axis on metal5 at the bottom edge. Each half's flying capacitor stands
# over its own drivers and switches, so both half-cycles see equal wires.

# riser widths of the large devices; the lanes are much wider
set wide {VDDP 2.9 VSS 2.0 VDDOD 2.9 VC 2.0 T1 2.0 T2 2.0 B1 2.0 B2 2.0}

# rails sized for at most 2 ohm from the ports and drivers to each half,
# with a metal5 strap over every lane of 8 um or more
set lane_width {VDDP 14 VSS 14 VDDOD 14 VC 14 T1 8 T2 8 B1 8 B2 8
    VDD 1.6 CLKP 1.6 EN 1.6 VG 1.6 IFLR 1.6 VREF 1.6 FLI 1.6}
set lane_order {VDDP VC VDDOD VSS B1 B2 T1 T2}
set lane_spacing 0.7

# ports on the axis, left to right, each rail twice in mirror order so the
# halves see equal drops; VG sits next to VC, away from the clock
set port_straps {VSS 8 VDDP 8 VDDOD 8 VC 8 VDD 1.6 CLKP 1.6 EN 1.6 IFLR 1.6 FLI 1.6 VREF 1.6 VG 1.6
    VC 8 VDDOD 8 VDDP 8 VSS 8}
set port_gap 2.4

# a device carrying the pump's charge: source and drain on tall metal2
# straps and a wide riser every eighth stripe, the drain's midway between
# the source's, so each net rises over nearly half the device's width
proc power_mos {name type w l fingers d g s b x y} {
    set placed [place $name sky130_fd_pr__$type [dict create w $w l $l nf $fingers] $x $y]
    set dx [dict get $placed dx]
    set dy [dict get $placed dy]
    set def [dict get $placed def]
    set contacts [cell_rects $def viali]
    set ring_li [shifted [bounds [cell_rects $def locali]] $dx $dy]
    set ring [shifted [bounds [cell_rects $def {psubdiffcont nsubdiffcont mvpsubdiffcont mvnsubdiffcont}]] $dx $dy]

    # stripes and gate contacts
    set centres {}
    set gates {}
    set bottom_gates {}
    foreach r $contacts {
        lassign [shifted $r $dx $dy] x1 y1 x2 y2
        if {$x1 <= [lindex $ring 0] + 0.2 || $x2 >= [lindex $ring 2] - 0.2} continue
        if {$y1 <= [lindex $ring 1] + 0.2 || $y2 >= [lindex $ring 3] - 0.2} continue
        if {$y2 - $y1 > 0.5 * $w} {
            lappend centres [expr {($x1 + $x2) / 2.0}]
        } elseif {$y1 > $dy} {
            lappend gates [list $x1 $y1 $x2 $y2]
        } else {
            lappend bottom_gates [list $x1 $y1 $x2 $y2]
        }
    }
    set centres [lsort -real $centres]
    set pitch [expr {[lindex $centres 1] - [lindex $centres 0]}]
    set mid [expr {([lindex $ring 1] + [lindex $ring 3]) / 2.0}]
    set left [lindex $ring_li 0]
    set right [lindex $ring_li 2]

    # gate bars on both ends, the top one led out over the ring
    if {[llength $bottom_gates] > 0} {
        lassign [bounds $bottom_gates] bx1 by1 bx2 by2
        paint_box metal1 [expr {$bx1 - 0.06}] [expr {$by1 - 0.2}] [expr {$bx2 + 0.06}] [expr {$by2 + 0.03}]
    }
    lassign [bounds $gates] gx1 gy1 gx2 gy2
    paint_box metal1 [expr {$gx1 - 0.06}] [expr {$gy1 - 0.03}] [expr {$gx2 + 0.06}] [expr {$gy1 + 0.5}]
    set hop_y [expr {$gy1 + 0.25}]
    via via1 [expr {$gx1 + 0.2}] $hop_y
    set out_x [expr {$left - 1.8}]
    paint_box metal2 [expr {$out_x - 0.23}] [expr {$hop_y - 0.23}] [expr {$gx1 + 0.4}] [expr {$hop_y + 0.23}]
    via via2 $out_x $hop_y
    riser $g $out_x $hop_y 0.3

    # straps above (source) and below (drain) the body hop
    set reach [expr {min($w / 2.0 - 0.6, 2.0)}]
    set last [expr {[llength $centres] - 1}]
    foreach {net first sign offset} [list $s 0 1 0 $d 1 -1 4] {
        set y1 [expr {$mid + $sign * 0.5}]
        set y2 [expr {$y1 + $sign * $reach}]
        lassign [list [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]] y1 y2
        set xs {}
        for {set i $first} {$i <= $last} {incr i 2} {
            set xc [lindex $centres $i]
            lappend xs $xc
            paint_box metal1 [expr {$xc - 0.23}] $y1 [expr {$xc + 0.23}] $y2
            via_area via1 [expr {$xc - 0.23}] $y1 [expr {$xc + 0.23}] $y2
        }
        set x1 [expr {[lindex $xs 0] - 0.23}]
        set x2 [expr {[lindex $xs end] + 0.23}]
        paint_box metal2 $x1 $y1 $x2 $y2

        # risers on stripes 0, 8, 16 and, for the drain, midway between
        set width [expr {min(max([width_of $net], 0.46), 4 * $pitch - 0.45)}]
        for {set k $offset} {$k <= $last} {incr k 8} {
            set xc [lindex $centres $k]
            via_area via2 [expr {$xc - $width / 2.0}] $y1 [expr {$xc + $width / 2.0}] $y2
            riser $net $xc [expr {($y1 + $y2) / 2.0}] $width
        }
    }

    # body from the low end of the ring's right side, as in mos
    set body_x [expr {$right - 0.085}]
    set body_y [expr {[lindex $ring 1] + 0.4}]
    set body_out [expr {$body_x + 1.7}]
    paint_box viali [expr {$body_x - 0.085}] [expr {$body_y - 0.2}] [expr {$body_x + 0.085}] [expr {$body_y + 0.2}]
    paint_box metal1 [expr {$body_x - 0.115}] [expr {$body_y - 0.26}] [expr {$body_x + 0.115}] [expr {$body_y + 0.26}]
    via via1 $body_x $body_y
    paint_box metal2 [expr {$body_x - 0.23}] [expr {$body_y - 0.23}] [expr {$body_out + 0.23}] [expr {$body_y + 0.23}]
    via via2 $body_out $body_y
    riser $b $body_out $body_y 0.3
    return [dict get $placed box]
}

set half_a {
    {power_mos mtn1 nfet_g5v0d10v5 7.5 0.5 56 T1 T2 VC VSS}
    {power_mos mtp1 pfet_g5v0d10v5 10 0.5 100 VDDOD T2 T1 w1}
    {mos mwa1 pfet_g5v0d10v5 0.5 1 1 w1 T2 T1 w1}
    {mos mwb1 pfet_g5v0d10v5 20 0.5 1 w1 T1 VDDOD w1}
    {power_mos mda3n nfet_g5v0d10v5 7 0.5 80 B1 da3 VSS VSS}
    {power_mos mda3p pfet_g5v0d10v5 9 0.5 200 B1 da3 VDDP VDDP}
    {power_mos mda2n nfet_g5v0d10v5 10 0.5 10 da3 da2 VSS VSS}
    {power_mos mda2p pfet_g5v0d10v5 15 0.5 20 da3 da2 VDDP VDDP}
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
    {mos mlsan nfet_g5v0d10v5 8 0.5 3 lsa ck VSS VSS}
    {mos mlka nfet_g5v0d10v5 4 0.5 1 lsa lsb VSS VSS}
    {mos mlsap pfet_g5v0d10v5 9 0.5 1 lsa lsb VDDP VDDP}
    {mos mwp1 pfet_g5v0d10v5 8 0.5 1 w1 novddb VDDP w1}
}

# the B half, in reverse order and mirrored
set half_b {
    {power_mos mtn2 nfet_g5v0d10v5 7.5 0.5 56 T2 T1 VC VSS}
    {power_mos mtp2 pfet_g5v0d10v5 10 0.5 100 VDDOD T1 T2 w2}
    {mos mwa2 pfet_g5v0d10v5 0.5 1 1 w2 T1 T2 w2}
    {mos mwb2 pfet_g5v0d10v5 20 0.5 1 w2 T2 VDDOD w2}
    {power_mos mdb3n nfet_g5v0d10v5 7 0.5 80 B2 db3 VSS VSS}
    {power_mos mdb3p pfet_g5v0d10v5 9 0.5 200 B2 db3 VDDP VDDP}
    {power_mos mdb2n nfet_g5v0d10v5 10 0.5 10 db3 db2 VSS VSS}
    {power_mos mdb2p pfet_g5v0d10v5 15 0.5 20 db3 db2 VDDP VDDP}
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
    {mos mlsbn nfet_g5v0d10v5 8 0.5 3 lsb ckb VSS VSS}
    {mos mlkb nfet_g5v0d10v5 4 0.5 1 lsb lsa VSS VSS}
    {mos mlsbp pfet_g5v0d10v5 9 0.5 1 lsb lsa VDDP VDDP}
    {mos mwp2 pfet_g5v0d10v5 8 0.5 1 w2 novddb VDDP w2}
}

# clock and run logic, hold latch and series device; the level shifters
# and cross-coupled inverters of the halves stand right beside them
set centre {
    {mos mrip pfet_01v8 2 0.15 1 runb run VDD VDD}
    {mos mrin nfet_01v8 1 0.15 1 runb run VSS VSS}
    {mos mhlap pfet_g5v0d10v5 1 0.5 1 hla hold VDDOD VDDOD}
    {mos mhlbp pfet_g5v0d10v5 1 0.5 1 hold hla VDDOD VDDOD}
    {mos mhlan nfet_g5v0d10v5 4 0.5 1 hla run VSS VSS}
    {mos mhlbn nfet_g5v0d10v5 4 0.5 1 hold runb VSS VSS}
    {mos mckap pfet_01v8 2 0.15 1 ckn CLKP VDD VDD}
    {mos mckan nfet_01v8 1 0.15 1 ckn CLKP VSS VSS}
    {mos mckbp pfet_01v8 2 0.15 1 ck ckn VDD VDD}
    {mos mckbn nfet_01v8 1 0.15 1 ck ckn VSS VSS}
    {mos mcktp pfet_01v8 2 0.15 1 ckd VSS CLKP VDD}
    {mos mcktn nfet_01v8 1 0.15 1 ckd VDD CLKP VSS}
    {mos mckcp pfet_01v8 2 0.15 1 ckb ckd VDD VDD}
    {mos mckcn nfet_01v8 1 0.15 1 ckb ckd VSS VSS}
    {mos menip pfet_01v8 2 0.15 1 enb EN VDD VDD}
    {mos menin nfet_01v8 1 0.15 1 enb EN VSS VSS}
    {power_mos mser pfet_g5v0d10v5 5 0.5 40 VC VG vsd vsd}
    {resistors rser 5.73 7.53 {{vsd VDDP} {vsd VDDP} {vsd VDDP} {vsd VDDP} {vsd VDDP}
                              {vsd VDDP} {vsd VDDP} {vsd VDDP} {vsd VDDP} {vsd VDDP}}}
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

# the floor and the hold switch at the left end, the ceiling comparator at
# the right end; their tall resistors stand at the outer ends, clear of the
# arrays
set floor {
    {resistor_chain rfl 1.41 32.0 1 VSS fls}
    {resistor_chain rflg 0.35 110 1 flg flgf}
    {mos mflr nfet_g5v0d10v5 2 0.5 1 flg flg fls VSS}
    {mos mfld pfet_g5v0d10v5 10 1 1 IFLR IFLR VDDP VDDP}
    {mos mflm pfet_g5v0d10v5 10 1 1 flg IFLR VDDP VDDP}
    {mos mfst pfet_g5v0d10v5 2.5 1 1 FLI IFLR VDDP VDDP}
    {mos mnvp pfet_g5v0d10v5 0.42 1 1 novdd VDD VDDP VDDP}
    {mos mnvn nfet_g5v0d10v5 1 0.5 1 novdd VDD VSS VSS}
    {mos mnbp pfet_g5v0d10v5 1 0.5 1 novddb novdd wh wh}
    {mos mnbn nfet_g5v0d10v5 1 0.5 1 novddb novdd VSS VSS}
    {mos mhdn nfet_g5v0d10v5 2 0.5 1 hold novdd VSS VSS}
    {mos mvgh pfet_g5v0d10v5 4 0.5 1 VG hold VDDP VDDP}
    {mos mhwa pfet_g5v0d10v5 2 0.5 1 wh VDDOD VDDP wh}
    {mos mhwb pfet_g5v0d10v5 2 0.5 1 wh VDDP VDDOD wh}
    {power_mos mhold pfet_g5v0d10v5 5 0.5 60 VDDOD hold VDDP wh}
    {mos mfl nfet_g5v0d10v5 2 0.5 320 VDDP flgf VC VSS}
    {mos mfls nfet_g5v0d10v5 2 0.5 1 FLI flgf VC VSS}
}
set ceiling {
    {power_mos mceil nfet_g5v0d10v5 5 0.5 120 VC cov VSS VSS}
    {mos mcmn nfet_g5v0d10v5 2 2 1 cov cda VSS VSS}
    {mos mcdn nfet_g5v0d10v5 2 2 1 cda cda VSS VSS}
    {mos mcb pfet_g5v0d10v5 4 2 1 cov VREF ctl ctl}
    {mos mca pfet_g5v0d10v5 4 2 1 cda csum ctl ctl}
    {mos mct pfet_g5v0d10v5 4 2 1 ctl pb VDDP VDDP}
    {mos mcbd pfet_g5v0d10v5 4 2 1 pb pb VDDP VDDP}
    {mim ccf 20 20 1 1 csum VSS}
    {resistor_chain rcs3 0.69 42.4 1 VSS csum}
    {resistor_chain rcs2 0.69 105 1 csum VC}
    {resistor_chain rcs1 0.69 105 1 csum VDDP}
    {resistor_chain rcb 0.35 75 1 VSS pb}
}

# capacitor groups of one half, from the axis outwards: name, top, bottom,
# units; VDDP decoupling stands next to the drivers' flying capacitor
proc half_groups {side} {
    set t [expr {$side eq "a" ? "T1" : "T2"}]
    set b [expr {$side eq "a" ? "B1" : "B2"}]
    set f [expr {$side eq "a" ? "cf1" : "cf2"}]
    return [list [list cvc_$side VC VSS 22] [list clin_$side VDDOD VSS inner] \
        [list cdec_$side VDDP VSS decap] [list $f $t $b 66] [list cl_$side VDDOD VSS outer]]
}

# arrays of one half as {name columns rows top bottom}, with a short column
# for each group's remainder
proc half_arrays {side rows inner} {
    set arrays {}
    foreach group [half_groups $side] {
        lassign $group name top bottom units
        switch $units {
            inner { set units [expr {$inner * $rows}] }
            decap { set units 9 }
            outer { set units [expr {124 - $inner * $rows}] }
        }
        set full [expr {$units / $rows}]
        set rest [expr {$units % $rows}]
        if {$full > 0} {
            lappend arrays [list $name $full $rows $top $bottom]
        }
        if {$rest > 0} {
            lappend arrays [list ${name}_r 1 $rest $top $bottom]
        }
    }
    return $arrays
}

set mim_pitch 33.0625
set mim_width 31.9
set array_gap 2.0

proc array_width {columns} {
    global mim_pitch mim_width
    return [expr {($columns - 1) * $mim_pitch + $mim_width}]
}

proc arrays_width {arrays} {
    global array_gap
    set total 0
    foreach a $arrays {
        set total [expr {$total + [array_width [lindex $a 1]] + $array_gap}]
    }
    return $total
}

# vertical extent of a riser, with its landing on the lane
proc riser_extent {r} {
    global lane_half
    lassign $r net x y width
    set top [track_y $net]
    set half [dict get $lane_half $net]
    return [list [expr {min($y, $top - $half)}] [expr {max($y, $top + $half)}]]
}

# a riser may run down the middle of one of its own net, which it then
# joins; anywhere else it keeps clear of every other riser
proc riser_clear {net x width y1 y2 nearby} {
    foreach r $nearby {
        lassign $r other rx ry rwidth
        if {$other eq $net && abs($x - $rx) < 0.01} continue
        if {abs($x - $rx) >= ($width + $rwidth) / 2.0 + 0.5} continue
        lassign [riser_extent $r] ry1 ry2
        if {$y1 < $ry2 + 0.5 && $y2 > $ry1 - 0.5} {
            return 0
        }
    }
    return 1
}

# first clear riser position in a range, tried from its middle outwards
proc clear_spot {x1 x2 width net y nearby} {
    global lane_half
    set top [track_y $net]
    set y1 [expr {$top - [dict get $lane_half $net]}]
    set middle [expr {($x1 + $x2) / 2.0}]
    set reach [expr {($x2 - $x1 - $width) / 2.0}]

    # on top of a riser of the same net first, nearest the middle
    set own {}
    foreach r $nearby {
        lassign $r other rx
        if {$other eq $net && $rx - $width / 2.0 >= $x1 && $rx + $width / 2.0 <= $x2} {
            lappend own [list [expr {abs($rx - $middle)}] $rx]
        }
    }
    foreach pair [lsort -real -index 0 $own] {
        set x [lindex $pair 1]
        if {[riser_clear $net $x $width $y1 $y $nearby]} {
            return $x
        }
    }
    for {set step 0} {$step <= $reach} {set step [expr {$step + 0.5}]} {
        foreach x [list [expr {$middle - $step}] [expr {$middle + $step}]] {
            if {[riser_clear $net $x $width $y1 $y $nearby]} {
                return $x
            }
        }
    }
    return ""
}

# mim array above the lanes: its bottom plates are joined into one metal3
# sheet, its columns' top plates by a metal4 bar under it, and both drop
# to their lanes on metal3 wherever the risers below leave room
proc mim_down {name columns rows top bottom x y} {
    global risers
    set placed [place $name sky130_fd_pr__cap_mim_m3_1 [dict create w 30 l 30 nx $columns ny $rows] $x $y]
    set dx [dict get $placed dx]
    set dy [dict get $placed dy]
    set def [dict get $placed def]
    set plates [cell_rects $def mimcapcontact]
    set sheet [shifted [bounds [cell_rects $def metal3]] $dx $dy]
    paint_box metal3 {*}$sheet
    set via_y [expr {[lindex $sheet 1] - 1.6}]
    set lowest [lindex [bounds $plates] 1]
    set columns_x {}
    foreach plate $plates {
        if {[lindex $plate 1] > $lowest + 0.01} continue
        lassign [shifted $plate $dx $dy] px1 py1 px2 py2
        set stub_x [expr {$px1 + ($px2 - $px1) / 4.0}]
        paint_box metal4 [expr {$stub_x - 0.5}] [expr {$via_y - 0.3}] [expr {$stub_x + 0.5}] [expr {$py1 + 1.0}]
        lappend columns_x [list $px1 $px2]
    }
    set columns_x [lsort -real -index 0 $columns_x]
    set bar [list [lindex $columns_x 0 0] [lindex $columns_x end 1] $via_y]
    paint_box metal4 [lindex $bar 0] [expr {$via_y - 0.3}] [lindex $bar 1] [expr {$via_y + 0.3}]

    # up to three top and three bottom risers a column where there is room
    lassign [dict get $placed box] bx1 by1 bx2 by2
    set nearby {}
    foreach r $risers {
        if {[lindex $r 1] > $bx1 - 4 && [lindex $r 1] < $bx2 + 4} {
            lappend nearby $r
        }
    }
    set found {0 0}
    foreach column $columns_x {
        lassign $column px1 px2
        set tries [list $top [expr {$via_y + 0.3}] 0 $bottom [expr {[lindex $sheet 1] + 0.3}] 1]
        foreach {net start index} [concat $tries $tries $tries] {
            foreach width {2.0 1.0} {
                set x [clear_spot [expr {$px1 + 1.0}] [expr {$px2 - 1.0}] $width $net $start $nearby]
                if {$x ne ""} break
            }
            if {$x eq ""} continue
            if {$index == 0} {
                via_area via3 [expr {$x - $width / 2.0}] [expr {$via_y - 0.3}] [expr {$x + $width / 2.0}] [expr {$via_y + 0.3}]
            }
            set riser [list $net [snapped $x] $start $width]
            lappend risers $riser
            lappend nearby $riser
            lset found $index [expr {[lindex $found $index] + 1}]
        }
    }
    return [dict create box [dict get $placed box] sheet $sheet bar $bar found $found]
}

proc via4_area {x1 y1 x2 y2} {
    paint_box metal4 $x1 $y1 $x2 $y2
    paint_box metal5 $x1 $y1 $x2 $y2
    paint_box via4 [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
}

# lanes packed bottom-up: each net takes the lowest height at which it
# clears every lane it overlaps; narrow nets first, the wide ones above
proc pack_lanes {nets spans floor} {
    global lane_half lane_spacing track_at
    set placed {}
    set ceiling $floor
    foreach net $nets {
        lassign [dict get $spans $net] x1 x2
        set half [dict get $lane_half $net]
        set candidates [list [expr {$floor + $half}]]
        foreach p $placed {
            lappend candidates [expr {[lindex $p 2] + [lindex $p 3] + $lane_spacing + $half}]
        }
        set best ""
        foreach y [lsort -real $candidates] {
            set ok 1
            foreach p $placed {
                lassign $p px1 px2 py phalf
                if {$x1 < $px2 + 1.0 && $x2 > $px1 - 1.0 && abs($y - $py) < $half + $phalf + $lane_spacing - 0.001} {
                    set ok 0
                    break
                }
            }
            if {$ok} {
                set best $y
                break
            }
        }
        lappend placed [list $x1 $x2 $best $half]
        dict set track_at $net $best
        set ceiling [expr {max($ceiling, $best + $half)}]
    }
    return $ceiling
}

proc draw_pump {name ports} {
    global pump_axis risers arrays footprints half_a half_b centre floor ceiling
    global lane_width lane_order lane_half lane_spacing track_at port_straps port_gap
    global array_gap mim_pitch narrow
    file delete -force $name.mag
    load $name
    set risers {}
    set arrays {}
    set footprints {}

    # device row
    set items [concat $floor $half_a $centre]
    foreach item [lreverse $half_b] {
        lappend items [concat flip $item]
    }
    set items [concat $items $ceiling]
    row $items 0 0 5.0

    # the axis lies midway between the halves' inner ends; tall items
    # bound the arrays and stay out of the band's floor
    set a_end [lindex $footprints [expr {[llength $floor] + [llength $half_a] - 1}] 2]
    set b_start [lindex $footprints [expr {[llength $floor] + [llength $half_a] + [llength $centre]}] 0]
    set axis [expr {($a_end + $b_start) / 2.0}]
    set pump_axis $axis
    set row_top 0
    set left_wall -1e9
    set right_wall 1e9
    foreach box $footprints {
        lassign $box x1 y1 x2 y2
        if {$y2 - $y1 > 35} {
            if {$x2 < $axis} {
                set left_wall [expr {max($left_wall, $x2)}]
            } else {
                set right_wall [expr {min($right_wall, $x1)}]
            }
        } else {
            set row_top [expr {max($row_top, $y2)}]
        }
    }
    set reach [expr {min($axis - $left_wall, $right_wall - $axis) - 3.0}]

    # fewest array rows that fit the half width, with enough load columns
    # inside the flying capacitor to centre it over its switches and last
    # driver stage
    set power_x1 [lindex $footprints [llength $floor] 0]
    set power_x2 [lindex $footprints [expr {[llength $floor] + 5}] 2]
    set power_centre [expr {$axis - ($power_x1 + $power_x2) / 2.0}]
    for {set rows 6} {$rows <= 12} {incr rows} {
        set before 0
        set flying 0
        foreach a [half_arrays a $rows 0] {
            set width [arrays_width [list $a]]
            switch -glob [lindex $a 0] {
                cf* { set flying [expr {$flying + $width}] }
                cl* {}
                default { set before [expr {$before + $width}] }
            }
        }
        set inner [expr {max(1, round(($power_centre - $flying / 2.0 - $before) / $mim_pitch))}]
        set plan_a [half_arrays a $rows $inner]
        if {[arrays_width $plan_a] + $array_gap <= $reach} break
    }
    set plan_b [half_arrays b $rows $inner]
    puts "array rows $rows, half width [arrays_width $plan_a] of $reach"

    # array positions, from the axis outwards on both sides
    set positions {}
    set xa [expr {$axis - $array_gap / 2.0}]
    set xb [expr {$axis + $array_gap / 2.0}]
    foreach a $plan_a b $plan_b {
        set width [array_width [lindex $a 1]]
        lappend positions [list $a [expr {$xa - $width}]] [list $b $xb]
        set xa [expr {$xa - $width - $array_gap}]
        set xb [expr {$xb + $width + $array_gap}]
    }

    # lane spans: the risers, the arrays over them, and the port straps
    set strap_total 0
    foreach {net width} $port_straps {
        set strap_total [expr {$strap_total + $width + $port_gap}]
    }
    set strap_x [expr {$axis - ($strap_total - $port_gap) / 2.0}]
    set straps {}
    foreach {net width} $port_straps {
        dict lappend straps $net [list $strap_x [expr {$strap_x + $width}]]
        set strap_x [expr {$strap_x + $width + $port_gap}]
    }
    set spans {}
    foreach r $risers {
        lassign $r net x
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] x1 x2
            dict set spans $net [list [expr {min($x1, $x - 1.0)}] [expr {max($x2, $x + 1.0)}]]
        } else {
            dict set spans $net [list [expr {$x - 1.0}] [expr {$x + 1.0}]]
        }
    }
    foreach p $positions {
        lassign $p a x
        lassign $a array columns count top bottom
        foreach net [list $top $bottom] {
            lassign [dict get $spans $net] x1 x2
            dict set spans $net [list [expr {min($x1, $x)}] [expr {max($x2, $x + [array_width $columns])}]]
        }
    }
    dict for {net pair} $straps {
        foreach strap $pair {
            lassign [dict get $spans $net] x1 x2
            dict set spans $net [list [expr {min($x1, [lindex $strap 0] - 1.0)}] [expr {max($x2, [lindex $strap 1] + 1.0)}]]
        }
    }

    # lanes
    set lane_half {}
    set narrow_nets {}
    foreach net [dict keys $spans] {
        set width [expr {[dict exists $lane_width $net] ? [dict get $lane_width $net] : $narrow + 0.2}]
        dict set lane_half $net [expr {$width / 2.0}]
        if {$net ni $lane_order} {
            lappend narrow_nets $net
        }
    }
    set track_at {}
    set narrow_top [pack_lanes $narrow_nets $spans [expr {$row_top + 3.0}]]

    # the bottom plates share one height over their joint span; T1 and T2
    # both reach across, to the other half's transfer gates
    foreach {a b} {B1 B2} {
        lassign [dict get $spans $a] a1 a2
        lassign [dict get $spans $b] b1 b2
        dict set spans $a$b [list [expr {min($a1, $b1)}] [expr {max($a2, $b2)}]]
        dict set lane_half $a$b [dict get $lane_half $a]
    }
    set band_top [pack_lanes {VDDP VC VDDOD VSS B1B2 T1 T2} $spans [expr {$narrow_top + $lane_spacing}]]
    foreach {a b} {B1 B2} {
        dict set track_at $a [dict get $track_at $a$b]
        dict set track_at $b [dict get $track_at $a$b]
        set spans [dict remove $spans $a$b]
    }

    # arrays above the band, then every riser
    set array_y [expr {$band_top + 3.0}]
    set array_top $array_y
    set main {}
    set index 0
    foreach p $positions {
        lassign $p a x
        set array [lindex $a 0]
        set side [expr {$index % 2}]
        incr index
        set drawn [mim_down {*}$a $x $array_y]
        set array_top [expr {max($array_top, [lindex [dict get $drawn box] 3])}]
        if {![string match *_r $array]} {
            dict set main $side $drawn
            if {0 in [dict get $drawn found]} {
                error "no room for the risers of $array"
            }
            continue
        }

        # a short column shares the plates of the group beside it
        set beside [dict get $main $side]
        lassign [dict get $beside sheet] ax1 ay1 ax2 ay2
        lassign [dict get $drawn sheet] bx1 by1 bx2 by2
        paint_box metal3 [expr {min($ax2, $bx2)}] $by1 [expr {max($ax1, $bx1)}] $by2
        lassign [dict get $beside bar] ax1 ax2 y
        lassign [dict get $drawn bar] bx1 bx2
        paint_box metal4 [expr {min($ax2, $bx2)}] [expr {$y - 0.3}] [expr {max($ax1, $bx1)}] [expr {$y + 0.3}]
    }
    foreach r $risers {
        lassign $r net x y width
        lassign [riser_extent $r] y1 y2
        set half [expr {$width / 2.0}]
        set top [track_y $net]
        set lane [dict get $lane_half $net]
        paint_box metal3 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
        if {$width > 0.4} {
            via_area via3 [expr {$x - $half}] [expr {$top - $lane}] [expr {$x + $half}] [expr {$top + $lane}]
        } else {
            via via3 $x $top
        }
    }

    # lanes, their metal5 straps clear of the port straps, and labels for
    # the probed inner nets
    set bottom_edge -4.0
    set strap_x1 [expr {[lindex [dict get $straps [lindex $port_straps 0]] 0 0] - 2.0}]
    set strap_x2 [expr {[lindex [dict get $straps [lindex $port_straps end-1]] end 1] + 2.0}]
    dict for {net span} $spans {
        lassign $span x1 x2
        set y [track_y $net]
        set half [dict get $lane_half $net]
        paint_box metal4 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
        if {2 * $half >= 8} {
            foreach {s1 s2} [list $x1 $strap_x1 $strap_x2 $x2] {
                set s1 [expr {max($s1, $x1) + 0.8}]
                set s2 [expr {min($s2, $x2) - 0.8}]
                if {$s2 - $s1 < 6} continue
                paint_box metal5 $s1 [expr {$y - $half + 0.8}] $s2 [expr {$y + $half - 0.8}]
                for {set v $s1} {$v + 4 <= $s2} {set v [expr {$v + 20}]} {
                    via4_area $v [expr {$y - $half + 0.8}] [expr {$v + 4}] [expr {$y + $half - 0.8}]
                }
            }
        }
        if {$net ni $ports} {
            box [snapped $x1]um [snapped [expr {$y - $half}]]um [snapped [expr {$x1 + 1}]]um [snapped [expr {$y + $half}]]um
            label $net FreeSans 0.4um 0 0 0 c metal4
        }
    }

    # ports: metal5 from each lane down to the bottom edge
    dict for {net pair} $straps {
        foreach strap $pair {
            lassign $strap x1 x2
            set y [track_y $net]
            set half [dict get $lane_half $net]
            paint_box metal5 $x1 $bottom_edge $x2 [expr {$y + $half}]
            via4_area $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
            box [snapped $x1]um [snapped $bottom_edge]um [snapped $x2]um [snapped [expr {$bottom_edge + 1}]]um
            label $net FreeSans 0.4um 0 0 0 c metal5
            port make [expr {[lsearch -exact $ports $net] + 1}]
        }
    }
    # the two VC straps are joined above the narrow lanes by one wide plate
    # over the band, since the middle ports end in those lanes
    lassign [dict get $straps VC] left right
    set y [track_y VC]
    set half [dict get $lane_half VC]
    set plate_x1 [lindex $left 0]
    set plate_x2 [lindex $right 1]
    paint_box metal5 $plate_x1 [expr {$narrow_top + 1.6}] $plate_x2 $band_top
    via4_area $plate_x1 [expr {$y - $half}] $plate_x2 [expr {$y + $half}]

    puts "pump axis $axis, band top $band_top, array top $array_top"
    save $name
    gds write $name.gds
}

draw_pump salto_pump {VDDP VDD VSS CLKP EN VG VC VDDOD IFLR VREF FLI}
