source benches/model/fit.tcl

set frequencies {}
set magnitudes {}
for {set i 0} {$i <= 100} {incr i} {
    set frequency [expr {1e6*10**($i/20.0)}]
    lappend frequencies $frequency
    lappend magnitudes [expr {0.57/sqrt(1 + ($frequency/27e9)**2)}]
}

# KNOWN POLE
lassign [fit_one_pole $frequencies $magnitudes] gain pole
puts "gain $gain pole $pole"
puts "check_gain = [expr {abs($gain/0.57 - 1) < 1e-3}]"
puts "check_pole = [expr {abs($pole/27e9 - 1) < 0.01}]"

# DESCENDING FREQUENCIES
lassign [fit_one_pole [lreverse $frequencies] [lreverse $magnitudes]] gain pole
puts "check_reversed = [expr {abs($pole/27e9 - 1) < 0.01}]"
