# expect: error
# An unknown count is not a number of failures.
source benches/logic/readers.tcl

set output "cases = 118
failures = x"
puts "failures = [benchCount $output failures]"
