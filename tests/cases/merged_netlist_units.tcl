# The merged extraction of the drawn comparator keeps four input units a
# side, eight fingers each, as its schematic holds them.
set work [file normalize build/tests/merged_netlist_units]
file delete -force $work
file mkdir $work
file copy build/layout/comparator.gds $work
set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set script [file normalize scripts/merged_netlist.tcl]
set ::env(CELL) comparator
set ::env(SCHEMATIC) [file normalize build/netlist/comparator.spice]
cd $work
exec magic -dnull -noconsole -rcfile $rc $script < /dev/null > merged.log 2>@1

set units {}
set in [open comparator.merged.spice]
while {[gets $in line] >= 0} {
    if {![string match X* $line]} continue
    lassign [lrange $line 1 4] drain gate source
    if {$gate ni {INP INN}} continue
    set fingers 0
    regexp { M=([0-9]+)} $line -> fingers
    dict lappend units "$gate [lsort [list $drain $source]]" $fingers
}
close $in

puts "check_inp_units = [expr {[dict get $units {INP TAIL XP}] eq {8 8 8 8}}]"
puts "check_inn_units = [expr {[dict get $units {INN TAIL XN}] eq {8 8 8 8}}]"
puts "check_no_other_pair_device = [expr {[dict size $units] == 2}]"
