set here [file dirname [file normalize [info script]]]
set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out
cd $out

foreach part {devices salto_feedback salto_pump} {
    source [file join $here $part.tcl]
}

# salto_core: the feedback stands below the pump, right of the pump's port
# straps on its axis, with the port ends of its tracks facing them. Each
# route runs level on metal4 from the feedback's track to the column under
# the pump's strap of its net, then up that column on metal5. Everything is
# placed from the ports' labels.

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

file delete -force salto_core.mag
load salto_core
set pump_ports [port_boxes salto_pump]
set feedback_ports [port_boxes salto_feedback]

set pump [place_instance salto_pump xpump]
set feedback [place_instance salto_feedback xfeedback]
lassign $pump px1 py1 px2 py2
lassign $feedback lx1 ly1 lx2 ly2

# the rails come twice from the pump; port_boxes keeps the copy right of the
# axis, the one nearer the feedback
set routed {VDDOD VG FLI VSS VREF VDDP VDD}
set rails {VDDOD VSS VDDP}
set strap_right 0.0
foreach net $routed {
    set strap_right [expr {max($strap_right, [lindex [dict get $pump_ports $net] 2])}]
}

# the feedback's left edge a few microns past the last strap, its top 4 um
# below the pump
set fx [snapped [expr {$strap_right + 3.5}]]
set fy [snapped [expr {$py1 - 4.0 - ($ly2 - $ly1)}]]
select cell xfeedback
move to ${fx}um ${fy}um
lassign [box values] bx1 by1
if {abs($bx1 * 0.005 - $fx) > 0.01 || abs($by1 * 0.005 - $fy) > 0.01} {
    error "salto_feedback did not land where its routes expect it"
}
select clear
set dx [expr {$fx - $lx1}]
set dy [expr {$fy - $ly1}]

proc feedback_box {rect} {
    global dx dy
    lassign $rect x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# each route: the track's end at the feedback, its height, its column
set ends {}
foreach net $routed {
    lassign [feedback_box [dict get $feedback_ports $net]] x1 y1 x2 y2
    lassign [dict get $pump_ports $net] sx1 - sx2 -
    dict set ends $net [list $x1 [expr {($y1 + $y2) / 2.0}] $sx1 $sx2]
}

# a rail widens to a bar between the routes above and below it, 0.45 um
# clear of them (wide metal4 spacing), and stops 0.45 um short of the
# track ends at the feedback's edge
set half 0.25
set wide_space 0.45
foreach net $routed {
    lassign [dict get $ends $net] xf y sx1 sx2
    set low [expr {$y - $half}]
    set high [expr {$y + $half}]
    set bar_end [expr {$xf - $wide_space}]
    if {$net in $rails} {
        set low [expr {$y - 10.0}]
        set high [expr {$y + 10.0}]
        foreach other $routed {
            if {$other eq $net} continue
            lassign [dict get $ends $other] - y_other ox1 -
            if {$ox1 > $bar_end} continue
            if {$y_other > $y} {
                set high [expr {min($high, $y_other - $half - $wide_space)}]
            } else {
                set low [expr {max($low, $y_other + $half + $wide_space)}]
            }
        }
        paint_box metal4 $sx1 $low $bar_end $high
        paint_box metal4 [expr {$bar_end - 0.5}] [expr {$y - $half}] [expr {$xf + 0.5}] [expr {$y + $half}]
    } else {
        # a narrow route needs a 1.6 um landing for its via4
        paint_box metal4 [expr {($sx1 + $sx2) / 2.0}] [expr {$y - $half}] [expr {$xf + 0.5}] [expr {$y + $half}]
        set low [expr {$y - 0.8}]
        set high [expr {$y + 0.8}]
    }
    via4_area $sx1 $low $sx2 $high
    paint_box metal5 $sx1 $low $sx2 [expr {$py1 + 1.0}]
    puts [format "route %s: bar %.2f um tall, %.2f um long on metal4, column %.2f um wide, %.2f um long on metal5" \
        $net [expr {$high - $low}] [expr {$bar_end - $sx2}] [expr {$sx2 - $sx1}] [expr {$py1 - $low}]]
}

# salto_core's ports, each on the port of the cell it comes from: metal5 at
# the pump's straps, metal4 at the feedback's track ends. VDDOD's label is
# where the driver's rail leaves the pump and the divider's line starts.
set core_ports {VDDP VDD VSS CLKP EN LOOP_ON VREF IBOTA SENSE VDDOD IFLR}
set inner {vg VG vc VC fli FLI}
foreach net [concat $core_ports [dict keys $inner]] {
    set name [expr {[dict exists $inner $net] ? [dict get $inner $net] : $net}]
    if {[dict exists $pump_ports $name]} {
        set rect [dict get $pump_ports $name]
        set metal metal5
    } else {
        set rect [feedback_box [dict get $feedback_ports $name]]
        set metal metal4
    }
    lassign $rect x1 y1 x2 y2
    paint_box $metal $x1 $y1 $x2 $y2
    box [snapped $x1]um [snapped $y1]um [snapped $x2]um [snapped $y2]um
    label $net FreeSans 0.4um 0 0 0 c $metal
    if {$net in $core_ports} {
        port make [expr {[lsearch -exact $core_ports $net] + 1}]
    }
}

save salto_core
gds write salto_core.gds
quit -noprompt
