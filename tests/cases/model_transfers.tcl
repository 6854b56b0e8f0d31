source benches/model/fit.tcl

# COMPOSITION
# S1 rises with the input and S2 stays; the buffer is a square law.
set inputs {-0.2 -0.1 0 0.1 0.2}
set first {0.5 0.6 0.7 0.8 0.9}
set second {0.7 0.7 0.7 0.7 0.7}
set buffer_in {}
set buffer_out {}
for {set i 0} {$i <= 120} {incr i} {
    set x [expr {0.01*$i}]
    lappend buffer_in $x
    lappend buffer_out [expr {$x*$x}]
}
set composed [compose_transfer $first $second $buffer_in $buffer_out]
puts "composed $composed"
# 0.9^2 - 0.7^2 = 0.32 and 0.5^2 - 0.7^2 = -0.24, within the chord error.
puts "check_high = [expr {abs([lindex $composed 4] - 0.32) < 1e-4}]"
puts "check_low = [expr {abs([lindex $composed 0] + 0.24) < 1e-4}]"
puts "check_zero = [expr {abs([lindex $composed 2]) < 1e-12}]"

# SWAPPED OUTPUTS CHANGE THE SIGN
set swapped [compose_transfer $second $first $buffer_in $buffer_out]
puts "check_swapped = [expr {abs([lindex $swapped 4] + 0.32) < 1e-4}]"

# COMPRESSION OF A TANH
# tanh(x/0.5) compresses by 1 dB at 0.7127 times its scale.
set inputs {}
set outputs {}
for {set i -1500} {$i <= 1500} {incr i} {
    set x [expr {0.001*$i}]
    lappend inputs $x
    lappend outputs [expr {0.5*tanh($x/0.5)}]
}
set amplitudes {}
for {set i 1} {$i <= 100} {incr i} {
    lappend amplitudes [expr {0.01*$i}]
}
puts "check_small = [expr {abs([transfer_gain $inputs $outputs 0.01] - 1) < 1e-3}]"
set p1db [transfer_p1db $inputs $outputs $amplitudes]
puts "p1db $p1db"
puts "check_p1db = [expr {abs($p1db/(0.7127*0.5) - 1) < 0.01}]"
