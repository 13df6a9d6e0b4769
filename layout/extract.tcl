set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
cd $out

# flat extraction with wiring capacitance from the written GDS, as the
# sign-off reads it; parallel fingers of one device become one instance with
# m, so the benches keep the schematic's device count
foreach cell {salto_feedback salto_pump} {
    file mkdir extract_$cell
    cd extract_$cell
    gds read ../$cell.gds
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
    ext2spice merge aggressive
    ext2spice -o ../${cell}_flat.spice
    cd ..

    # Magic merges parallel transistors only; parallel capacitor and
    # resistor units on the same nets become one instance with m here
    set fh [open ${cell}_flat.spice]
    set lines [split [string map [list " M=" " m="] [read $fh]] "\n"]
    close $fh
    set kept {}
    set units {}
    foreach line $lines {
        if {[regexp {^X\S+ (.* sky130_fd_pr__(cap_mim|res_high_po)\S* .*)$} $line -> body]} {
            dict incr units $body
        } elseif {$line eq ".ends"} {
            set index 0
            dict for {body count} $units {
                lappend kept "Xmerged[incr index] $body m=$count"
            }
            lappend kept $line
        } else {
            lappend kept $line
        }
    }
    set fh [open $cell.extracted.spice w]
    puts $fh [join $kept "\n"]
    close $fh
}
quit -noprompt
