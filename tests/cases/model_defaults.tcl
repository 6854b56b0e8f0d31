source benches/model/fit.tcl
source benches/model/decks.tcl

set root build/tests/model_defaults
file mkdir $root/model
set handle [open $root/model/proberail.va w]
puts $handle "  parameter real stage_gain = 7 from (0:inf);"
puts $handle "  parameter real gain = 0.522537 from (0:inf);   // V/V"
puts $handle "  parameter real step = 0.000810839;"
puts $handle "  parameter real offset = -1.5e-3;               // V"
close $handle

puts "check_gain = [expr {[model_default $root gain] == 0.522537}]"
puts "check_step = [expr {[model_default $root step] == 0.000810839}]"
puts "check_offset = [expr {[model_default $root offset] == -1.5e-3}]"
