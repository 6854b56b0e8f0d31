# expect: error
source benches/model/fit.tcl
source benches/model/decks.tcl

# Two modules that both declare offset leave no single default.
set root build/tests/model_defaults_twice
file mkdir $root/model
set handle [open $root/model/proberail.va w]
puts $handle "  parameter real offset = 0.0;"
puts $handle "  parameter real offset = 0.001;"
close $handle
puts [model_default $root offset]
