# expect: error
source benches/model/decks.tcl

file mkdir build/tests
set path build/tests/model_estimates_garbled.spice
set handle [open $path w]
puts $handle {* an estimate with a node too many
.subckt proberail VDD VSS S1
xcwire_s1 S1 S2 VSS cparasitic C=10f
.ends proberail}
close $handle
puts [top_level_estimates $path {VDD VSS S1 S2}]
