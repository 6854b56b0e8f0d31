source benches/model/fit.tcl

proc response {gain fp1 fp2} {
    set frequencies {}
    set magnitudes {}
    for {set i 0} {$i <= 94} {incr i} {
        set frequency [expr {1e6*10**($i/20.0)}]
        lappend frequencies $frequency
        lappend magnitudes [expr {$gain/sqrt((1 + ($frequency/$fp1)**2)*(1 + ($frequency/$fp2)**2))}]
    }
    return [list $frequencies $magnitudes]
}

# ONE POLE
# -3 dB lies at 0.9976 of the pole.
lassign [response 0.5 2.8e9 1e15] frequencies magnitudes
set f3db [bandwidth $frequencies $magnitudes 10e6]
puts "f3db $f3db"
puts "check_one_pole = [expr {abs($f3db/(2.8e9*sqrt(10**0.3 - 1)) - 1) < 0.005}]"

# A SECOND POLE AT TEN TIMES LOWERS IT BY 1%
lassign [response 0.5 2.8e9 28e9] frequencies magnitudes
set f3db [bandwidth $frequencies $magnitudes 10e6]
puts "check_two_poles = [expr {abs($f3db/2.7587e9 - 1) < 0.005}]"

# PEAKING: THE LAST FALLING CROSSING COUNTS
# A response that dips under the level at 1 GHz and recovers before it
# falls at 5 GHz.
set frequencies {1e6 1e7 1e8 1e9 2e9 3e9 5e9 1e10}
set magnitudes {0.5 0.5 0.5 0.3 0.5 0.5 0.3 0.1}
set f3db [bandwidth $frequencies $magnitudes 1e7]
puts "f3db $f3db"
puts "check_last = [expr {$f3db > 3e9 && $f3db < 5e9}]"
