# expect: error
source benches/model/fit.tcl

# Adaptive steps, as a transient writes them before it is linearized
set times {}
set values {}
set time 0.0
for {set i 0} {$i < 200} {incr i} {
    lappend times $time
    lappend values [expr {sin(2*acos(-1)*100e6*$time)}]
    set time [expr {$time + ($i % 2 ? 5e-12 : 15e-12)}]
}
puts [tone_amplitude $times $values 100e6]
