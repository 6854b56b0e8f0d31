# expect: error
source benches/model/fit.tcl

file mkdir build/tests
set path build/tests/model_tables_garbled.txt
set handle [open $path w]
puts $handle " frequency       magnitude      "
puts $handle " 1.00000000e+06  5.22000000e-01 "
puts $handle " 2.00000000e+06  nan "
close $handle
puts [read_table $path {frequency magnitude}]
