# expect: error
source benches/model/fit.tcl

puts [read_table build/tests/no_such_table.txt {frequency magnitude}]
