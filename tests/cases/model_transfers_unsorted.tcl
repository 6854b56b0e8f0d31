# expect: error
source benches/model/fit.tcl

# A sweep read back in the wrong order.
puts [transfer_p1db {-1 1 0} {-0.4 0.4 0} {0.1 0.5 0.9}]
