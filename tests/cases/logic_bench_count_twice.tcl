# expect: error
# Two summaries in one output leave the count in doubt.
source benches/logic/readers.tcl

set output "failures = 0
failures = 3"
puts "failures = [benchCount $output failures]"
