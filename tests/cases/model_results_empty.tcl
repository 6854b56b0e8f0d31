# expect: error
source benches/model/fit.tcl
source benches/model/decks.tcl

# ngspice echoes an empty value for a vector that was never made.
file mkdir build/tests
set path build/tests/model_results_empty.log
set handle [open $path w]
puts $handle "fit_result level 0.155825"
puts $handle "fit_result diff_0 "
close $handle
puts [read_results $path {level diff_0}]
