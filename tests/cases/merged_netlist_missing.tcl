# expect: error
# With no schematic netlist the merge must stop and write nothing.
set work [file normalize build/tests/merged_netlist_missing]
file delete -force $work
file mkdir $work
file copy build/layout/comparator.gds $work
set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set script [file normalize scripts/merged_netlist.tcl]
set ::env(CELL) comparator
set ::env(SCHEMATIC) $work/no_such.spice
cd $work
if {[catch {exec magic -dnull -noconsole -rcfile $rc $script < /dev/null 2>@1} message]} {
    if {[string match "*set CELL and SCHEMATIC*" $message] && ![file exists comparator.merged.spice]} {
        error "the merge stopped with no schematic"
    }
    puts "the merge failed for another reason: $message"
}
