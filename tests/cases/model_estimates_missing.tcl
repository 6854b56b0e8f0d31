# expect: error
source benches/model/decks.tcl

file mkdir build/tests
set path build/tests/model_estimates_missing.spice
set handle [open $path w]
puts $handle {* a top level under another name
.subckt chain VDD VSS S1
xcwire_s1 S1 VSS cparasitic C=10f
.ends chain}
close $handle
puts [top_level_estimates $path {VDD VSS S1}]
