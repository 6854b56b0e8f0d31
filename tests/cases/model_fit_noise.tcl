source benches/model/fit.tcl

proc density {white corner frequencies} {
    set densities {}
    foreach frequency $frequencies {
        lappend densities [expr {$white*sqrt(1 + $corner/$frequency)}]
    }
    return $densities
}

set frequencies {}
for {set i 0} {$i <= 60} {incr i} {
    lappend frequencies [expr {1e3*10**($i/10.0)}]
}

# WHITE FLOOR AND FLICKER CORNER
lassign [fit_noise $frequencies [density 4.5e-9 2e6 $frequencies] 1e3 100e6] white corner
puts "white $white corner $corner"
puts "check_white = [expr {abs($white/4.5e-9 - 1) < 0.02}]"
puts "check_corner = [expr {abs($corner/2e6 - 1) < 0.02}]"

# WHITE ONLY
lassign [fit_noise $frequencies [density 3e-9 0 $frequencies] 1e3 100e6] white corner
puts "check_white_only = [expr {abs($white/3e-9 - 1) < 0.02 && $corner < 1e3}]"
