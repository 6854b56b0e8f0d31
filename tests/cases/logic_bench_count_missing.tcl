# expect: error
# A bench that stopped before its summary printed no count.
source benches/logic/readers.tcl

set output "case floor_pair: thresholds 17.90 and 23.90, 0 failed
cases = 118"
puts "failures = [benchCount $output failures]"
