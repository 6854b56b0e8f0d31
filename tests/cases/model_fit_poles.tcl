source benches/model/fit.tcl

proc two_pole {gain fp1 fp2} {
    set frequencies {}
    set magnitudes {}
    for {set i 0} {$i <= 94} {incr i} {
        set frequency [expr {1e6*10**($i/20.0)}]
        lappend frequencies $frequency
        lappend magnitudes [expr {$gain/sqrt((1 + ($frequency/$fp1)**2)*(1 + ($frequency/$fp2)**2))}]
    }
    return [list $frequencies $magnitudes]
}

proc near {value target tolerance} {
    return [expr {abs($value/$target - 1) < $tolerance}]
}

# KNOWN POLES
lassign [two_pole 0.52 2.8e9 21e9] frequencies magnitudes
lassign [fit_two_poles $frequencies $magnitudes] gain fp1 fp2
puts "gain $gain fp1 $fp1 fp2 $fp2"
puts "check_gain = [near $gain 0.52 0.01]"
puts "check_fp1 = [near $fp1 2.8e9 0.02]"
puts "check_fp2 = [near $fp2 21e9 0.03]"

# DESCENDING FREQUENCIES GIVE THE SAME POLES
lassign [fit_two_poles [lreverse $frequencies] [lreverse $magnitudes]] gain fp1 fp2
puts "check_reversed = [expr {[near $fp1 2.8e9 0.02] && [near $fp2 21e9 0.03]}]"

# POLES CLOSE TOGETHER, LOWER ONE FIRST
lassign [two_pole 0.3 6e9 4e9] frequencies magnitudes
lassign [fit_two_poles $frequencies $magnitudes] gain fp1 fp2
puts "fp1 $fp1 fp2 $fp2"
puts "check_close = [expr {[near $fp1 4e9 0.02] && [near $fp2 6e9 0.02]}]"
