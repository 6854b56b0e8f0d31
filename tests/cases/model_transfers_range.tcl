# expect: error
source benches/model/fit.tcl

# S1 leaves the range of the buffer's sweep.
puts [compose_transfer {0.5 0.7 1.3} {0.7 0.7 0.7} {0 0.4 0.8 1.2} {0 0.16 0.64 1.44}]
