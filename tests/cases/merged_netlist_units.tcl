# The merged extraction of the drawn comparator keeps four input units a
# side, eight fingers each, as its schematic holds them.
source tests/merged_netlist.tcl
set work [merge_folder merged_netlist_units comparator]
merge_run $work comparator build/netlist/comparator.spice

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
