set here [file dirname [file normalize [info script]]]
set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out
cd $out

foreach part {devices salto_feedback salto_pump} {
    source [file join $here $part.tcl]
}

# salto_core: the feedback stands beside the pump's edge that holds the
# pump's ports, mirrored so that its own ports face them, and short routes
# in the gap join the two. Everything is placed from the ports' labels.

# port labels of a saved cell: name to the label's box, in microns
proc port_boxes {def} {
    set found {}
    set fh [open $def.mag]
    set last ""
    while {[gets $fh line] >= 0} {
        if {[regexp {^flabel \S+ (-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $line -> x1 y1 x2 y2 name]} {
            set last [list $name [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]]
        } elseif {[string match "port *" $line] && $last ne ""} {
            dict set found {*}$last
            set last ""
        }
    }
    close $fh
    return $found
}

# an instance with its own origin on the top cell's, so its labels keep
# their coordinates
proc place_instance {def name} {
    box 0 0 0 0
    select cell [getcell $def child 0 0 parent 0 0]
    identify $name
    select cell $name
    lassign [box values] x1 y1 x2 y2
    return [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
}

# a via4 with its landing pads
proc via4 {x y} {
    square metal4 $x $y 1.18
    square metal5 $x $y 1.6
    square via4 $x $y 1.18
}

file delete -force salto_core.mag
load salto_core
set pump_ports [port_boxes salto_pump]
set feedback_ports [port_boxes salto_feedback]

set pump [place_instance salto_pump xpump]
set feedback [place_instance salto_feedback xfeedback]
lassign $feedback lx1 ly1 lx2 ly2

# a net's routes: m4 from each port to its column, via4, m5 along the column
set routed {VG VDDOD VREF VDDP VDD VSS}
set pitch 3.2
set gap [expr {([llength $routed] + 1) * $pitch + 4.0}]

# the feedback's VG port level with the pump's, so VG is one straight line
proc centre {rect} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}
lassign [centre [dict get $pump_ports VG]] - pump_vg_y
lassign [centre [dict get $feedback_ports VG]] - feedback_vg_y
set fx [expr {[lindex $pump 0] - $gap - ($lx2 - $lx1)}]
set fy [expr {$pump_vg_y - $feedback_vg_y + $ly1}]
select cell xfeedback
sideways
move to [snapped $fx]um [snapped $fy]um
lassign [box values] bx1 by1
if {abs($bx1 * 0.005 - [snapped $fx]) > 0.01 || abs($by1 * 0.005 - [snapped $fy]) > 0.01} {
    error "salto_feedback did not land where its routes expect it"
}
select clear
set dy [expr {[snapped $fy] - $ly1}]
set dx [expr {[snapped $fx] - $lx1}]

# the feedback's labels, mirrored about its own centre and moved
proc feedback_box {rect} {
    global lx1 lx2 dx dy
    lassign $rect x1 y1 x2 y2
    return [list [expr {$lx1 + $lx2 - $x2 + $dx}] [expr {$y1 + $dy}] [expr {$lx1 + $lx2 - $x1 + $dx}] [expr {$y2 + $dy}]]
}

# each end: the point where the route meets the port, and whether m4 can
# run level from the column to it. At the feedback the ports end its
# tracks at the gap. At the pump a port deep in the cell is reached on m5.
set pump_metal4 [cell_rects salto_pump metal4]
proc clear_on_m4 {x_from x_to y} {
    global pump_metal4
    foreach r $pump_metal4 {
        lassign $r x1 y1 x2 y2
        if {$x1 < $x_to - 0.01 && $x2 > $x_from - 0.3 && $y2 > $y - 0.6 && $y1 < $y + 0.6} {
            return 0
        }
    }
    return 1
}
set ends {}
foreach net $routed {
    lassign [feedback_box [dict get $feedback_ports $net]] x1 y1 x2 y2
    set f [list [expr {$x1 + 0.5}] [expr {($y1 + $y2) / 2.0}]]
    lassign [dict get $pump_ports $net] x1 y1 x2 y2
    set p [list [expr {$x1 + 0.65}] [expr {($y1 + $y2) / 2.0}]]
    set level [clear_on_m4 [lindex $pump 0] $x1 [lindex $p 1]]
    dict set ends $net [list $f $p $level]
}

proc square_at {x y half} {
    return [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
}

# shapes of a route with its column at x, for the crossing test
proc route_shapes {net x} {
    global ends
    lassign [dict get $ends $net] f p level
    lassign $f xf yf
    lassign $p xp yp
    set m4 [list [list [expr {$xf - 0.6}] [expr {$yf - 0.3}] $x [expr {$yf + 0.3}]] [square_at $x $yf 0.59]]
    set m5 [list [list [expr {$x - 0.8}] [expr {min($yf, $yp, max($yf, $yp) - 0.9) - 0.8}] [expr {$x + 0.8}] [expr {max($yf, $yp) + 0.8}]]]
    if {$level} {
        lappend m4 [list $x [expr {$yp - 0.3}] [expr {$xp + 0.59}] [expr {$yp + 0.3}]] [square_at $x $yp 0.59]
    } else {
        lappend m5 [list [expr {$x - 0.8}] [expr {$yp - 0.8}] [expr {$xp + 0.8}] [expr {$yp + 0.8}]]
    }
    return [list $m4 $m5]
}

proc apart {a b space} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {$ax2 + $space <= $bx1 || $bx2 + $space <= $ax1 || $ay2 + $space <= $by1 || $by2 + $space <= $ay1}]
}

proc columns_clear {order xs} {
    set shapes {}
    foreach net $order x $xs {
        dict set shapes $net [route_shapes $net $x]
    }
    foreach a $order {
        foreach b $order {
            if {$a >= $b} continue
            foreach layer {0 1} space {0.3 1.6} {
                foreach ra [lindex [dict get $shapes $a] $layer] {
                    foreach rb [lindex [dict get $shapes $b] $layer] {
                        if {![apart $ra $rb $space]} { return 0 }
                    }
                }
            }
        }
    }
    return 1
}

proc permutations {items} {
    if {[llength $items] <= 1} { return [list $items] }
    set found {}
    foreach item $items {
        foreach rest [permutations [lsearch -all -inline -exact -not $items $item]] {
            lappend found [list $item {*}$rest]
        }
    }
    return $found
}

# the first order of columns, from the feedback to the pump, whose routes
# neither cross nor crowd
set column_xs {}
for {set k 0} {$k < [llength $routed]} {incr k} {
    lappend column_xs [expr {[snapped $fx] + ($lx2 - $lx1) + 2.0 + $pitch * ($k + 0.5)}]
}
set order ""
foreach candidate [permutations $routed] {
    if {[columns_clear $candidate $column_xs]} {
        set order $candidate
        break
    }
}
if {$order eq ""} {
    error "no order of columns keeps the routes apart"
}

foreach net $order x $column_xs {
    lassign [dict get $ends $net] f p level
    lassign $f xf yf
    lassign $p xp yp
    # ports level with each other and reached on m4 join in one line
    if {$level && abs($yf - $yp) < 0.01} {
        paint_box metal4 [expr {$xf - 0.6}] [expr {$yf - 0.3}] [expr {$xp + 0.59}] [expr {$yf + 0.3}]
        continue
    }
    paint_box metal4 [expr {$xf - 0.6}] [expr {$yf - 0.3}] $x [expr {$yf + 0.3}]
    via4 $x $yf

    # a column at least as long as m5's least area needs
    set low [expr {min($yf, $yp, max($yf, $yp) - 0.9)}]
    paint_box metal5 [expr {$x - 0.8}] $low [expr {$x + 0.8}] [expr {max($yf, $yp)}]
    if {$level} {
        via4 $x $yp
        paint_box metal4 $x [expr {$yp - 0.3}] [expr {$xp + 0.59}] [expr {$yp + 0.3}]
    } else {
        paint_box metal5 [expr {$x - 0.8}] [expr {$yp - 0.8}] $xp [expr {$yp + 0.8}]
        via4 $xp $yp
    }
}

# salto_core's ports, each on a patch of metal4 over the port of the cell it
# comes from: the supplies, VREF and VDDOD at the pump, so VDDOD's label is
# where the driver's rail leaves the pump and the divider's line starts
set core_ports {VDDP VDD VSS CLKP EN LOOP_ON VREF IBOTA SENSE VDDOD IFLR}
set inner {vg VG vc VC}
foreach net [concat $core_ports [dict keys $inner]] {
    set name [expr {[dict exists $inner $net] ? [dict get $inner $net] : $net}]
    if {[dict exists $pump_ports $name]} {
        set rect [dict get $pump_ports $name]
    } else {
        set rect [feedback_box [dict get $feedback_ports $name]]
    }
    lassign $rect x1 y1 x2 y2
    paint_box metal4 $x1 $y1 $x2 $y2
    box [snapped $x1]um [snapped $y1]um [snapped $x2]um [snapped $y2]um
    label $net FreeSans 0.4um 0 0 0 c metal4
    if {$net in $core_ports} {
        port make [expr {[lsearch -exact $core_ports $net] + 1}]
    }
}

save salto_core
gds write salto_core.gds
quit -noprompt
