# expect: error
# A schematic with three input units on INP cannot take the 32 drawn
# fingers in equal shares, so the merge must stop.
set work [file normalize build/tests/merged_netlist_uneven]
file delete -force $work
file mkdir $work
file copy build/layout/comparator.gds $work
set in [open build/netlist/comparator.spice]
set text [read $in]
close $in
set out [open $work/comparator.spice w]
puts $out [regsub -line {^XM1D .*$} $text ""]
close $out
set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set script [file normalize scripts/merged_netlist.tcl]
set ::env(CELL) comparator
set ::env(SCHEMATIC) $work/comparator.spice
cd $work
if {[catch {exec magic -dnull -noconsole -rcfile $rc $script < /dev/null 2>@1} message]} {
    if {[string match "*do not share out among 3 devices*" $message]} {
        error "the merge stopped on the uneven group"
    }
    puts "the merge failed for another reason: $message"
}
