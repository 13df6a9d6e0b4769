set here [file dirname [file normalize [info script]]]
set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out
cd $out

foreach part {devices salto_feedback salto_pump} {
    source [file join $here $part.tcl]
}

# salto_core: the feedback sits above the pump's tracks, centred over the
# pump, away from its drivers and switches

file delete -force salto_core.mag
load salto_core
box 0 0 0 0
select cell [getcell salto_pump]
set pump [box values]
box 0 0 0 0
set feedback_inst [getcell salto_feedback]
select cell $feedback_inst
set feedback [box values]
set x [expr {(([lindex $pump 0] + [lindex $pump 2]) - ([lindex $feedback 2] - [lindex $feedback 0])) / 2 * 0.005}]
set y [expr {[lindex $pump 3] * 0.005 + 20}]
move to [snapped $x]um [snapped $y]um
select clear
save salto_core
gds write salto_core.gds
quit -noprompt
