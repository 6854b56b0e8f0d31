source benches/model/fit.tcl
source benches/model/decks.tcl

file mkdir build/tests
set path build/tests/model_tables.txt
set handle [open $path w]
puts $handle " frequency       magnitude      "
puts $handle " 1.00000000e+06  5.22000000e-01 "
puts $handle " 2.00000000e+06  5.21000000e-01 "
close $handle
set table [read_table $path {frequency magnitude}]
puts "check_table = [expr {[dict get $table magnitude] eq {5.22000000e-01 5.21000000e-01}}]"

set path build/tests/model_tables.log
set handle [open $path w]
puts $handle "fit_result level 0.155825"
puts $handle "fit_result diff_0 -0.0133454"
close $handle
set results [read_results $path {level diff_0}]
puts "check_results = [expr {[dict get $results level] == 0.155825 && [dict get $results diff_0] == -0.0133454}]"
