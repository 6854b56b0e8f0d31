# expect: error
source benches/model/fit.tcl

# A sweep that stops at 2 GHz never sees a 3 GHz pole fall by 20 dB.
set frequencies {}
set magnitudes {}
for {set i 0} {$i <= 66} {incr i} {
    set frequency [expr {1e6*10**($i/20.0)}]
    lappend frequencies $frequency
    lappend magnitudes [expr {0.5/sqrt((1 + ($frequency/3e9)**2)*(1 + ($frequency/20e9)**2))}]
}
puts [fit_two_poles $frequencies $magnitudes]
