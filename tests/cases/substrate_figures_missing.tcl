# expect: error
# A run that printed fewer results than its codes and frequencies must fail.
source scripts/substrate.tcl
set log [file join build tests substrate_figures_missing.log]
file mkdir [file dirname $log]
set handle [open $log w]
puts $handle "substrate_result 0 1e8 0.001 0.04 0.8 1 0.5"
close $handle
substrateFigures $log 2
