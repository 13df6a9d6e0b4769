set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
cd $out

proc spice_number {text} {
    set scale {meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+0-9.eE]+?)(meg|k|m|u|n|p|f)?$} $text -> number suffix]} {
        error "not a number: $text"
    }
    if {$suffix eq ""} {
        return $number
    }
    return [expr {$number * [dict get $scale [string tolower $suffix]]}]
}

# nets whose wiring resistance the rails bench reads: the pump's high-current
# nets. salto_core keeps capacitance only, since no bench simulates it yet and
# its resistance extraction would repeat the pump's for several CPU minutes
set rails {
    salto_feedback {}
    salto_pump {VDDP VSS VDDOD VC T1 T2 B1 B2}
    salto_core {}
}

# a planted fault rebuilds only the cells that its check reads
if {[info exists env(EXTRACT_CELLS)]} {
    set rails [dict filter $rails script {cell nets} {expr {$cell in $env(EXTRACT_CELLS)}}]
}

# flat extraction with wiring capacitance from the written GDS, as the
# sign-off reads it, merged so the benches keep the schematic's device count
foreach {cell nets} $rails {
    # a cell of drawn cells is read as flattened beforehand, with its
    # instances' nets named as the sign-off names them
    set source [expr {[file exists $cell.flat.gds] ? "$cell.flat.gds" : "$cell.gds"}]
    file mkdir extract_$cell
    cd extract_$cell
    gds read ../$source
    load $cell
    select top cell
    expand
    extract do local
    extract no resistance
    extract do aliases
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -o ../${cell}_flat.spice
    cd ..

    # parallel units on the same nets become one instance with m: fingers
    # of a transistor, with their drain and source areas summed per net and
    # shared out again, and units of a capacitor or resistor array
    set fh [open ${cell}_flat.spice]
    set lines [split [read $fh] "\n"]
    close $fh
    set kept {}
    set groups {}
    set units {}
    foreach line $lines {
        if {[regexp {^X\S+ (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__[np]fet\S*) (.*)$} $line -> d g s b model rest]} {
            set values [dict create ad 0 pd 0 as 0 ps 0]
            foreach {key value} [regsub -all {=} $rest { }] {
                dict set values $key $value
            }
            lassign [lsort [list $d $s]] first second
            set key [list $first $g $second $b $model [dict get $values w] [dict get $values l]]
            if {![dict exists $groups $key]} {
                dict set groups $key [dict create count 0 $first {0 0} $second {0 0}]
            }
            set group [dict get $groups $key]
            dict incr group count
            foreach {net area perimeter} [list $d ad pd $s as ps] {
                lassign [dict get $group $net] a p
                set a [expr {$a + [spice_number [dict get $values $area]]}]
                set p [expr {$p + [spice_number [dict get $values $perimeter]]}]
                dict set group $net [list $a $p]
            }
            dict set groups $key $group
        } elseif {[regexp {^X\S+ (.* sky130_fd_pr__(cap_mim|res_high_po)\S* .*)$} $line -> body]} {
            dict incr units $body
        } elseif {$line eq ".ends"} {
            set index 0
            dict for {key group} $groups {
                lassign $key first g second b model w l
                set count [dict get $group count]
                lassign [dict get $group $first] ad pd
                lassign [dict get $group $second] as ps
                if {$first eq $second} {
                    set ad [expr {$ad / 2.0}]; set pd [expr {$pd / 2.0}]
                    set as $ad; set ps $pd
                }
                lappend kept [format "Xm%d %s %s %s %s %s ad=%.4g pd=%.4g as=%.4g ps=%.4g w=%s l=%s m=%d" \
                    [incr index] $first $g $second $b $model [expr {$ad / $count}] [expr {$pd / $count}] \
                    [expr {$as / $count}] [expr {$ps / $count}] $w $l $count]
            }
            dict for {body count} $units {
                lappend kept "Xu[incr index] $body m=$count"
            }
            lappend kept $line
        } else {
            lappend kept $line
        }
    }
    set merged [expr {[llength $nets] ? "$cell.merged.spice" : "$cell.extracted.spice"}]
    set fh [open $merged w]
    puts $fh [join $kept "\n"]
    close $fh
    if {[llength $nets] == 0} continue

    # resistance of the rails from a flattened copy; capacitance is extracted
    # too, since extresist finds no node without it, but is taken from the
    # run above
    file mkdir extract_${cell}_rc
    cd extract_${cell}_rc
    gds read ../$source
    load $cell
    flatten ${cell}_flat
    load ${cell}_flat
    select top cell
    extract do local
    extract all
    extresist simplify off
    extresist threshold 0
    extresist tolerance 1e-6
    foreach net $nets {
        extresist include $net
    }
    extresist all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice extresist on
    ext2spice -o ../${cell}_rc.spice
    cd ..
}
quit -noprompt
