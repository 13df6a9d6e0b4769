set here [file dirname [file normalize [info script]]]
set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out
cd $out

foreach part {devices salto_feedback salto_pump} {
    source [file join $here $part.tcl]
}

# salto_core: the feedback sits under the pump's bottom edge, where the
# pump's ports leave its axis, centred on that axis

file delete -force salto_core.mag
load salto_core
box 0 0 0 0
select cell [getcell salto_pump]
set pump [box values]
box 0 0 0 0
set feedback_inst [getcell salto_feedback]
select cell $feedback_inst
set feedback [box values]
set x [expr {$pump_axis - ([lindex $feedback 2] - [lindex $feedback 0]) / 2 * 0.005}]
set y [expr {[lindex $pump 1] * 0.005 - 20 - ([lindex $feedback 3] - [lindex $feedback 1]) * 0.005}]
move to [snapped $x]um [snapped $y]um
select clear
save salto_core
gds write salto_core.gds
quit -noprompt
