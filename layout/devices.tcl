snap internal

# drawing grid and metal stack
set pad 0.46
set via_size {via1 0.26 via2 0.28 via3 0.32}
set via_metals {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}}
set narrow 0.3
set spacing 0.5

# low tracks stand wider apart, since the clock, level-shifter and driver
# nets run side by side there and switch against each other
set low_pitch 2.0

# supply and pump nets carry tens of milliamperes at the edges, so they rise
# and run wider than signals
set wide {}
set mirror {}
set flip_next 0

proc snapped {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

# every shape passes through here, so a mirrored device mirrors its wiring
proc paint_box {layer x1 y1 x2 y2} {
    global mirror
    if {$mirror ne ""} {
        lassign [list [expr {2 * $mirror - $x2}] [expr {2 * $mirror - $x1}]] x1 x2
    }
    box [snapped $x1]um [snapped $y1]um [snapped $x2]um [snapped $y2]um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    paint_box $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# a via with its two landing pads
proc via {level x y} {
    global pad via_size via_metals
    foreach metal [dict get $via_metals $level] {
        square $metal $x $y $pad
    }
    square $level $x $y [dict get $via_size $level]
}

# a via over an area, cut as an array by Magic
proc via_area {level x1 y1 x2 y2} {
    global via_metals
    foreach metal [dict get $via_metals $level] {
        paint_box $metal $x1 $y1 $x2 $y2
    }
    set inset [dict get {via1 0.1 via2 0.09 via3 0.07} $level]
    paint_box $level [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
}

proc stack_to_m3 {from x y} {
    if {$from eq "metal1"} {
        via via1 $x $y
    }
    via via2 $x $y
}

proc width_of {net} {
    global wide narrow
    return [expr {[dict exists $wide $net] ? [dict get $wide $net] : $narrow}]
}

# rectangles of some layers of a saved cell, in microns; "*" takes every
# drawn layer
proc cell_rects {def layers} {
    set found {}
    set layer ""
    set fh [open $def.mag]
    while {[gets $fh line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        set wanted [expr {$layers eq "*" ? $layer ni {checkpaint labels properties} : [lsearch -exact $layers $layer] >= 0}]
        if {$wanted && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            lappend found [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
        }
    }
    close $fh
    return $found
}

proc bounds {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# place a kit device with its lower-left corner at x y; returns its offset
# from the generator's own origin and its bounding box. A flipped device is
# mirrored about its own centre, and so is the wiring drawn for it.
proc place {name generator params x y} {
    global mirror flip_next
    box 0 0 0 0
    set defaults [sky130::${generator}_defaults]
    magic::gencell sky130::$generator $name {*}[dict merge $defaults $params]
    select cell $name
    move to [snapped $x]um [snapped $y]um
    set def [instance list celldef $name]
    writeall force $def
    set own [bounds [cell_rects $def *]]
    select cell $name
    lassign [box values] bx1 by1 bx2 by2
    if {$flip_next} {
        sideways
        set mirror [expr {($bx1 + $bx2) * 0.0025}]
    }
    set dx [expr {$bx1 * 0.005 - [lindex $own 0]}]
    set dy [expr {$by1 * 0.005 - [lindex $own 1]}]
    select clear
    return [dict create def $def dx $dx dy $dy \
        box [list [expr {$bx1 * 0.005}] [expr {$by1 * 0.005}] [expr {$bx2 * 0.005}] [expr {$by2 * 0.005}]]]
}

proc shifted {rect dx dy} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# nets get one metal4 track each above the device row, as wide as their
# risers need; risers are metal3 and are drawn once the tracks are placed
set tracks {}
set risers {}

proc track_y {net} {
    global track_at
    if {![dict exists $track_at $net]} {
        error "no track for $net"
    }
    return [dict get $track_at $net]
}

proc riser {net x y {width ""}} {
    global risers mirror
    if {$width eq ""} {
        set width [width_of $net]
    }
    if {$mirror ne ""} {
        set x [expr {2 * $mirror - $x}]
    }
    lappend risers [list $net [snapped $x] $y $width]
}

proc riser_span {net} {
    global risers
    set xs {}
    foreach r $risers {
        if {[lindex $r 0] eq $net} {
            lappend xs [lindex $r 1]
        }
    }
    if {[llength $xs] == 0} {
        return {}
    }
    return [list [expr {[tcl::mathfunc::min {*}$xs] - 1.0}] [expr {[tcl::mathfunc::max {*}$xs] + 1.0}]]
}

# a net whose track would cross no MIM array runs low, just above the
# devices under it, where its risers stay short
proc clear_of_arrays {net} {
    global arrays spacing
    set span [riser_span $net]
    if {$span eq ""} {
        return 0
    }
    lassign $span x1 x2
    foreach a $arrays {
        lassign $a ax1 ay1 ax2 ay2
        if {$x1 < $ax2 + $spacing && $x2 > $ax1 - $spacing} {
            return 0
        }
    }
    return 1
}

proc layout_low_tracks {nets ceiling} {
    global track_at spacing low_pitch footprints
    set placed {}
    foreach net $nets {
        lassign [riser_span $net] x1 x2
        set floor 0
        foreach f $footprints {
            lassign $f fx1 fy1 fx2 fy2
            if {$x1 < $fx2 && $x2 > $fx1} {
                set floor [expr {max($floor, $fy2)}]
            }
        }
        set half [expr {[width_of $net] / 2.0 + 0.1}]
        set y [expr {$floor + 1.5 + $half}]
        set moved 1
        while {$moved} {
            set moved 0
            foreach p $placed {
                lassign $p px1 px2 py phalf
                if {$x1 < $px2 + $spacing && $x2 > $px1 - $spacing && abs($y - $py) < $half + $phalf + $low_pitch - 0.001} {
                    set y [expr {$py + $phalf + $low_pitch + $half}]
                    set moved 1
                }
            }
        }
        if {$y + $half > $ceiling} {
            error "low track of $net reaches the tracks above"
        }
        lappend placed [list $x1 $x2 $y $half]
        dict set track_at $net $y
    }
}

proc layout_tracks {base {compact 0}} {
    global tracks track_at spacing
    set track_at {}
    set low {}
    if {$compact} {
        foreach net $tracks {
            if {[clear_of_arrays $net]} {
                lappend low $net
            }
        }
        layout_low_tracks $low $base
    }
    set y $base
    foreach net $tracks {
        if {$net in $low} continue
        set half [expr {[width_of $net] / 2.0 + 0.1}]
        set y [expr {$y + $half}]
        dict set track_at $net $y
        set y [expr {$y + $half + $spacing}]
    }
}

# a device above its tracks rises down to them
proc draw_risers {} {
    global risers
    foreach r $risers {
        lassign $r net x y width
        set top [track_y $net]
        set half [expr {$width / 2.0}]
        set track_half [expr {[width_of $net] / 2.0 + 0.1}]
        set end [expr {$y > $top ? $top - $track_half : $top + $track_half}]
        paint_box metal3 [expr {$x - $half}] [expr {min($y, $end)}] [expr {$x + $half}] [expr {max($y, $end)}]
        if {$width > 0.4} {
            via_area via3 [expr {$x - $half}] [expr {$top - $track_half}] [expr {$x + $half}] [expr {$top + $track_half}]
        } else {
            via via3 $x $top
        }
    }
}

# each track runs between its outermost risers and carries its net's name,
# so probes reach inner nets of the extracted cell; ports keep the
# schematic's order
proc draw_tracks {ports {local_ports 0}} {
    global tracks
    foreach net $tracks {
        set span [riser_span $net]
        if {$span eq ""} {
            set span {-1.0 1.0}
        }
        lassign $span x1 x2
        if {$net in $ports && !$local_ports} {
            set x1 [expr {min(-1.0, $x1)}]
        }
        set y [track_y $net]
        set half [expr {[width_of $net] / 2.0 + 0.1}]
        paint_box metal4 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
        box [snapped $x1]um [snapped [expr {$y - $half}]]um [snapped [expr {$x1 + 1}]]um [snapped [expr {$y + $half}]]um
        label $net FreeSans 0.4um 0 0 0 c metal4
        if {$net in $ports} {
            port make [expr {[lsearch -exact $ports $net] + 1}]
        }
    }
}

# mos device: fingers side by side, gates joined on top, source and drain on
# metal2 straps, body through the guard ring. Wide nets of large devices get
# taller straps and a wide riser every sixteen stripes. Where the stripes
# are too close for two via pads (short gates), source and drain leave
# sideways on metal1 over the ring instead.
proc mos {name type w l fingers d g s b x y} {
    set placed [place $name sky130_fd_pr__$type [dict create w $w l $l nf $fingers] $x $y]
    set dx [dict get $placed dx]
    set dy [dict get $placed dy]
    set def [dict get $placed def]
    set contacts [cell_rects $def viali]
    set rings [cell_rects $def {psubdiffcont nsubdiffcont mvpsubdiffcont mvnsubdiffcont}]
    set ring_li [bounds [cell_rects $def locali]]
    set ring [bounds $rings]

    # stripes and gate contacts
    set stripes {}
    set gates {}
    set bottom_gates {}
    foreach r $contacts {
        lassign $r x1 y1 x2 y2
        if {$x1 <= [lindex $ring 0] + 0.2 || $x2 >= [lindex $ring 2] - 0.2} continue
        if {$y1 <= [lindex $ring 1] + 0.2 || $y2 >= [lindex $ring 3] - 0.2} continue
        if {$y2 - $y1 > 0.5 * $w} {
            lappend stripes [shifted $r $dx $dy]
        } elseif {$y1 > 0} {
            lappend gates [shifted $r $dx $dy]
        } else {
            lappend bottom_gates [shifted $r $dx $dy]
        }
    }
    set stripes [lsort -real -index 0 $stripes]
    set gates [lsort -real -index 0 $gates]
    set ring [shifted $ring $dx $dy]
    set ring_li [shifted $ring_li $dx $dy]
    set mid [expr {([lindex $ring 1] + [lindex $ring 3]) / 2.0}]
    set left [lindex $ring_li 0]
    set right [lindex $ring_li 2]
    set centres {}
    foreach r $stripes {
        lappend centres [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}]
    }
    set pitch [expr {[llength $centres] > 1 ? [lindex $centres 1] - [lindex $centres 0] : 1.0}]
    set tight [expr {$pitch < 0.75 && [llength $centres] == 2}]
    set big [expr {[llength $stripes] >= 16 && $w >= 3}]

    # gate bars on both ends, and the top one's hop out over the ring
    if {[llength $bottom_gates] > 0} {
        lassign [bounds $bottom_gates] bx1 by1 bx2 by2
        paint_box metal1 [expr {$bx1 - 0.06}] [expr {$by1 - 0.2}] [expr {$bx2 + 0.06}] [expr {$by2 + 0.03}]
    }
    lassign [bounds $gates] gx1 gy1 gx2 gy2
    paint_box metal1 [expr {$gx1 - 0.06}] [expr {$gy1 - 0.03}] [expr {$gx2 + 0.06}] [expr {$gy1 + 0.5}]
    set hop_y [expr {$gy1 + 0.25}]
    via via1 [expr {$gx1 + 0.2}] $hop_y
    set out_x [expr {$left - ($big || $tight ? 1.8 : 0.6)}]
    paint_box metal2 [expr {$out_x - 0.23}] [expr {$hop_y - 0.23}] [expr {$gx1 + 0.4}] [expr {$hop_y + 0.23}]
    via via2 $out_x $hop_y
    riser $g $out_x $hop_y 0.3

    if {$tight} {
        # one source and one drain stripe, each led out over the ring
        foreach {net xc side} [list $s [lindex $centres 0] -1 $d [lindex $centres end] 1] {
            set edge [expr {$side < 0 ? $left : $right}]
            set pin_x [expr {$edge + $side * 0.75}]
            paint_box metal1 [expr {min($xc, $pin_x) - 0.1}] [expr {$mid - 0.1}] [expr {max($xc, $pin_x) + 0.1}] [expr {$mid + 0.1}]
            stack_to_m3 metal1 $pin_x $mid
            riser $net $pin_x $mid 0.3
        }
    } else {
        # source and drain straps, clear of the body hop across the middle
        set reach [expr {$big ? min($w / 2.0 - 0.6, 2.0) : 0.46}]
        set gap [expr {$big ? 0.5 : ($fingers > 1 ? 0.12 : -0.23)}]
        foreach {net first sign} [list $s 0 1 $d 1 -1] {
            set y1 [expr {$mid + $sign * $gap}]
            set y2 [expr {$y1 + $sign * $reach}]
            lassign [list [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]] y1 y2
            set centre [expr {($y1 + $y2) / 2.0}]
            set xs {}
            for {set i $first} {$i < [llength $centres]} {incr i 2} {
                set xc [lindex $centres $i]
                lappend xs $xc
                paint_box metal1 [expr {$xc - 0.23}] $y1 [expr {$xc + 0.23}] $y2
                via_area via1 [expr {$xc - 0.23}] $y1 [expr {$xc + 0.23}] $y2
            }
            if {[llength $xs] > 1} {
                paint_box metal2 [expr {[lindex $xs 0] - 0.23}] $y1 [expr {[lindex $xs end] + 0.23}] $y2
            }
            set width [expr {$big ? max([width_of $net], 0.46) : 0.46}]
            set step [expr {[llength $xs] >= 8 ? 8 : [llength $xs]}]
            set start [expr {$first == 0 ? 0 : min(4, [llength $xs] - 1)}]
            if {[llength $xs] < 8 && $first == 1} {
                set start [expr {[llength $xs] - 1}]
            }
            for {set i $start} {$i < [llength $xs]} {incr i $step} {
                set xc [lindex $xs $i]
                via_area via2 [expr {$xc - $width / 2.0}] $y1 [expr {$xc + $width / 2.0}] $y2
                riser $net $xc $centre [expr {$big ? $width : 0.3}]
            }
        }
    }

    # body from the low end of the ring's right side; the generator's own
    # ring vias break mcon spacing at the corners, so one contact is drawn here
    set body_x [expr {$right - 0.085}]
    set body_y [expr {[lindex $ring 1] + 0.4}]
    set body_out [expr {$body_x + ($tight || $big ? 1.7 : 0.7)}]
    paint_box viali [expr {$body_x - 0.085}] [expr {$body_y - 0.2}] [expr {$body_x + 0.085}] [expr {$body_y + 0.2}]
    paint_box metal1 [expr {$body_x - 0.115}] [expr {$body_y - 0.26}] [expr {$body_x + 0.115}] [expr {$body_y + 0.26}]
    via via1 $body_x $body_y
    paint_box metal2 [expr {$body_x - 0.23}] [expr {$body_y - 0.23}] [expr {$body_out + 0.23}] [expr {$body_y + 0.23}]
    via via2 $body_out $body_y
    riser $b $body_out $body_y 0.3
    return [dict get $placed box]
}

# poly resistor units side by side under one guard ring; each unit is a list
# of its two nets, top first, or "dummy" for an end unit tied to VSS
proc resistors {name w l units x y} {
    set generator sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
    set placed [place $name $generator [dict create l $l nx [llength $units]] $x $y]
    set dx [dict get $placed dx]
    set dy [dict get $placed dy]
    set heads [lsort -real -index 0 [cell_rects [dict get $placed def] xpolycontact]]
    set tops {}
    set bottoms {}
    foreach r $heads {
        set r [shifted $r $dx $dy]
        if {[lindex $r 1] > $dy} { lappend tops $r } else { lappend bottoms $r }
    }
    set pitch [expr {[llength $units] > 1 ? [lindex $tops 1 0] - [lindex $tops 0 0] : 2.0}]
    set ring_vss [lindex [dict get $placed box] 2]
    set index 0
    foreach unit $units {
        lassign [lindex $tops $index] tx1 ty1 tx2 ty2
        lassign [lindex $bottoms $index] bx1 by1 bx2 by2
        set cx [expr {($tx1 + $tx2) / 2.0}]
        set ty [expr {($ty1 + $ty2) / 2.0}]
        set by [expr {($by1 + $by2) / 2.0}]
        if {$unit eq "dummy"} {
            set unit {VSS VSS}
        }
        lassign $unit top bottom
        stack_to_m3 metal1 $cx $ty
        riser $top $cx $ty 0.3

        # bottom end jogs to the gap beside its unit before rising
        set jog_x [expr {$cx + $pitch / 2.0}]
        via via1 $cx $by
        paint_box metal2 [expr {$cx - 0.23}] [expr {$by - 0.23}] [expr {$jog_x + 0.23}] [expr {$by + 0.23}]
        via via2 $jog_x $by
        riser $bottom $jog_x $by 0.3
        incr index
    }
    return [dict get $placed box]
}

# one resistor drawn as units in series, joined alternately at the top and
# the bottom ends
proc resistor_chain {name w l count top bottom x y} {
    set units {}
    for {set i 0} {$i < $count} {incr i} {
        lappend units [list ${name}_$i ${name}_$i]
    }
    set generator sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
    set placed [place $name $generator [dict create l $l nx $count] $x $y]
    set dx [dict get $placed dx]
    set dy [dict get $placed dy]
    set heads [lsort -real -index 0 [cell_rects [dict get $placed def] xpolycontact]]
    set tops {}
    set bottoms {}
    foreach r $heads {
        set r [shifted $r $dx $dy]
        if {[lindex $r 1] > $dy} { lappend tops $r } else { lappend bottoms $r }
    }

    # links between neighbours
    for {set i 0} {$i < $count - 1} {incr i} {
        set ends [expr {$i % 2 == 0 ? $bottoms : $tops}]
        lassign [lindex $ends $i] ax1 ay1 ax2 ay2
        lassign [lindex $ends [expr {$i + 1}]] bx1 by1 bx2 by2
        paint_box metal1 $ax1 $ay1 $bx2 $ay2
    }

    # outer ends
    lassign [lindex $tops 0] x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    stack_to_m3 metal1 $cx [expr {($y1 + $y2) / 2.0}]
    riser $top $cx [expr {($y1 + $y2) / 2.0}] 0.3
    set last [expr {$count % 2 == 1 ? [lindex $bottoms end] : [lindex $tops end]}]
    lassign $last x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set ey [expr {($y1 + $y2) / 2.0}]
    set box [dict get $placed box]
    if {$count % 2 == 1} {
        set jog_x [expr {[lindex $box 2] + 0.6}]
        via via1 $cx $ey
        paint_box metal2 [expr {$cx - 0.23}] [expr {$ey - 0.23}] [expr {$jog_x + 0.23}] [expr {$ey + 0.23}]
        via via2 $jog_x $ey
        riser $bottom $jog_x $ey 0.3
    } else {
        stack_to_m3 metal1 $cx $ey
        riser $bottom $cx $ey 0.3
    }
    return $box
}

# mim capacitor array: the generator joins the units of each column, and
# every column's top plate leaves through a metal4 stub and via3 above the
# bottom plate, which rises on metal3 itself
proc mim {name w l columns rows top bottom x y} {
    set placed [place $name sky130_fd_pr__cap_mim_m3_1 [dict create w $w l $l nx $columns ny $rows] $x $y]
    set dx [dict get $placed dx]
    set dy [dict get $placed dy]
    set plates [cell_rects [dict get $placed def] mimcapcontact]
    set bottom_plate [shifted [bounds [cell_rects [dict get $placed def] metal3]] $dx $dy]
    set via_y [expr {[lindex $bottom_plate 3] + 1.6}]
    set highest [lindex [bounds $plates] 3]
    foreach plate $plates {
        if {[lindex $plate 3] < $highest - 0.01} continue
        lassign [shifted $plate $dx $dy] px1 py1 px2 py2
        set qx [expr {($px2 - $px1) / 4.0}]
        set stub_x [expr {$px1 + $qx}]
        set half [expr {max([width_of $top], 0.6) / 2.0}]
        paint_box metal4 [expr {$stub_x - $half}] [expr {$py2 - 1.0}] [expr {$stub_x + $half}] [expr {$via_y + 0.3}]
        via_area via3 [expr {$stub_x - $half}] [expr {$via_y - 0.3}] [expr {$stub_x + $half}] [expr {$via_y + 0.3}]
        riser $top $stub_x $via_y
        riser $bottom [expr {$px2 - $qx}] [expr {$py2 - 0.3}]
    }

    # one-row arrays stand in the device row; taller ones keep the low
    # tracks away
    global arrays footprints
    lassign [dict get $placed box] bx1 by1 bx2 by2
    set reach [expr {max($by2, $via_y + 0.3)}]
    lappend footprints [list $bx1 $by1 $bx2 $reach]
    if {$rows > 1} {
        lappend arrays [list $bx1 $by1 $bx2 $reach]
    }
    return [dict get $placed box]
}

# devices in one row from left to right, with a fixed gap; an item that
# starts with "flip" is drawn mirrored
proc row {items x0 y0 gap} {
    global mirror flip_next footprints
    set x $x0
    set top $y0
    foreach item $items {
        set flip_next [expr {[lindex $item 0] eq "flip"}]
        if {$flip_next} {
            set item [lrange $item 1 end]
        }
        set box [[lindex $item 0] {*}[lrange $item 1 end] $x $y0]
        lappend footprints $box
        set mirror {}
        set flip_next 0
        set x [expr {[lindex $box 2] + $gap}]
        set top [expr {max($top, [lindex $box 3])}]
    }
    return [list $x $top]
}

# substrate ring around a row, on VSS through one riser at its right end
proc guard_ring {x1 y1 x2 y2} {
    foreach {layer inset} {psubdiff 0 psubdiffcont 0.215 locali 0.13 viali 0.215 metal1 0.15} {
        set a [expr {$x1 + $inset}]
        set b [expr {$y1 + $inset}]
        set c [expr {$x2 - $inset}]
        set d [expr {$y2 - $inset}]
        set w [expr {0.6 - 2 * $inset}]
        paint_box $layer $a $b $c [expr {$b + $w}]
        paint_box $layer $a [expr {$d - $w}] $c $d
        paint_box $layer $a $b [expr {$a + $w}] $d
        paint_box $layer [expr {$c - $w}] $b $c $d
    }
    set x [expr {$x2 - 0.3}]
    set y [expr {$y2 - 0.3}]
    paint_box metal1 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    stack_to_m3 metal1 $x $y
    riser VSS $x $y 0.3
}

