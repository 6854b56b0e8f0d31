# expect: error
source benches/model/fit.tcl

# A linear transfer never compresses.
puts [transfer_p1db {-1 0 1} {-0.5 0 0.5} {0.1 0.5 0.9}]
