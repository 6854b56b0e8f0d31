# expect: error
source benches/model/fit.tcl

set frequencies {1e3 1e4 1e5 1e6}
set densities {4e-9 4e-9 4e-9 4e-9}
set output {3.6e-9 nan 3.6e-9 3.6e-9}
puts [refer_noise $frequencies $output $densities $frequencies {3e-9 3e-9 3e-9 3e-9}]
