source benches/logic/readers.tcl

# A count inside another line and a longer name must not be taken.
set output "case floor_pair: thresholds 17.90 and 23.90, 2 failed
FAIL floor_pair: trim reads 19, expected 20, failures = 7
cases = 118
early_failures = 5
failures = 12
unknowns = 0
benches/logic/cal_ctrl_tb.sv:449: \$finish called at 167806000 (1ps)"

set failures [benchCount $output failures]
set unknowns [benchCount $output unknowns]
set cases [benchCount $output cases]
puts "failures = $failures"
puts "check_failures = [expr {$failures == 12}]"
puts "check_unknowns = [expr {$unknowns == 0}]"
puts "check_cases = [expr {$cases == 118}]"
