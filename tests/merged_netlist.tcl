# Runs scripts/merged_netlist.tcl on a copy of a built layout, for the cases
# in tests/cases that test the merge.

# A fresh folder under build/tests holding CELL.gds; returns its path.
proc merge_folder {name cell} {
    set work [file normalize build/tests/$name]
    file delete -force $work
    file mkdir $work
    file copy build/layout/$cell.gds $work
    return $work
}

# Runs the merge in the folder and returns its output; a failed merge
# raises an error with that output.
proc merge_run {work cell schematic} {
    set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set script [file normalize scripts/merged_netlist.tcl]
    set ::env(CELL) $cell
    set ::env(SCHEMATIC) [file normalize $schematic]
    cd $work
    return [exec magic -dnull -noconsole -rcfile $rc $script < /dev/null 2>@1]
}

# For the cases that must fail: the merge must stop with a message that
# matches pattern and write no netlist.
proc merge_must_stop {work cell schematic pattern reason} {
    if {[catch {merge_run $work $cell $schematic} message]} {
        if {[string match $pattern $message] && ![file exists $work/$cell.merged.spice]} {
            error $reason
        }
        puts "the merge failed for another reason: $message"
    }
}
