# expect: error
# A result that is no number must stop the bench.
source scripts/substrate.tcl
set log [file join build tests substrate_figures_garbled.log]
file mkdir [file dirname $log]
set handle [open $log w]
puts $handle "substrate_result 0 1e8 0.001 0.04 0.8 1 0.5"
puts $handle "substrate_result 32 1e8 nan 0.04 0.8 1 0.5"
close $handle
substrateFigures $log 2
