# The merged extraction of the drawn output buffer keeps its termination
# resistor between OUT and the switch's drain, and folds the follower and
# the switch into one device each.
source tests/merged_netlist.tcl
set work [merge_folder merged_netlist_resistor out_buffer]
merge_run $work out_buffer build/netlist/out_buffer.spice

set resistors {}
set follower {}
set switch {}
set in [open out_buffer.merged.spice]
while {[gets $in line] >= 0} {
    if {![string match X* $line]} continue
    if {[lsearch -exact $line rppd] >= 0} {
        lappend resistors [lrange $line 1 3]
    } elseif {[lindex $line 2] eq "IN"} {
        lappend follower $line
    } elseif {[lindex $line 2] eq "TERM"} {
        lappend switch $line
    }
}
close $in

set drain [lindex $switch 0 1]
puts "check_one_resistor = [expr {[llength $resistors] == 1}]"
puts "check_resistor_ends = [expr {[lindex $resistors 0 0] eq {OUT} && [lindex $resistors 0 1] eq $drain}]"
puts "check_follower = [expr {[llength $follower] == 1 && [regexp { M=16 } [lindex $follower 0]]}]"
puts "check_switch = [expr {[llength $switch] == 1 && [regexp { M=24 } [lindex $switch 0]]}]"
