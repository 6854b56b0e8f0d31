# expect: error
source benches/model/fit.tcl

# A second-order response with Q = 2 peaks and has no two real poles.
set frequencies {}
set magnitudes {}
for {set i 0} {$i <= 80} {incr i} {
    set x [expr {10**($i/20.0)/1000.0}]
    lappend frequencies [expr {3e9*$x}]
    lappend magnitudes [expr {0.5/sqrt((1 - $x*$x)**2 + ($x/2.0)**2)}]
}
puts [fit_two_poles $frequencies $magnitudes]
