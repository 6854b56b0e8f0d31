# expect: error
source benches/model/fit.tcl

# The buffer's run was made on another grid.
set frequencies {1e3 1e4 1e5 1e6}
set densities {4e-9 4e-9 4e-9 4e-9}
set output {3.6e-9 3.6e-9 3.6e-9 3.6e-9}
puts [refer_noise $frequencies $output $densities {1e3 2e4 1e5 1e6} {3e-9 3e-9 3e-9 3e-9}]
