# expect: error
source benches/model/fit.tcl

puts [compression_point {0.01 0.1 0.2 0.3} {0.5 0.5 0.49 0.48}]
