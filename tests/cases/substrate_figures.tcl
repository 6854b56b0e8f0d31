# Known figures from two made-up result lines with unequal magnitudes.
source scripts/substrate.tcl

set log [file join build tests substrate_figures.log]
file mkdir [file dirname $log]
set handle [open $log w]
puts $handle "Circuit: substrate"
puts $handle "substrate_result 0 1e8 0.001 0.04 0.8 1 0.5"
puts $handle "substrate_result 63 1e9 2.0E-04 0.006 0.125 0.5 0.4"
close $handle

set figures [substrateFigures $log 2]
proc near {value expected} {
    return [expr {abs($value - $expected) < 1e-6 * max(1.0, abs($expected))}]
}
lassign [lindex $figures 0] code frequency input common share
puts "check_first_code = [expr {$code == 0 && $frequency == 1e8}]"
puts "check_first_input = [near $input 0.25]"
puts "check_first_common = [near $common 5.0]"
puts "check_first_share = [near $share 80.0]"
lassign [lindex $figures 1] code frequency input common share
puts "check_second_code = [expr {$code == 63 && $frequency == 1e9}]"
puts "check_second_input = [near $input 0.4]"
puts "check_second_common = [near $common 4.8]"
puts "check_second_share = [near $share 25.0]"
