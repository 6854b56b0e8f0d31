# expect: error
source benches/model/fit.tcl

# The buffer's inputs must rise.
puts [compose_transfer {0.5 0.7 0.9} {0.7 0.7 0.7} {0 0.8 0.4 1.2} {0 0.64 0.16 1.44}]
