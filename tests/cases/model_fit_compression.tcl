source benches/model/fit.tcl

# TANH ALONE
# The cubic term alone puts the 1 dB point at 0.66 of the scale; the whole
# tanh holds on to 0.7127.
set unit [shaped_tanh_p1db 0]
puts "unit $unit"
puts "check_unit = [expr {abs($unit - 0.7127) < 0.002}]"

# POLYNOMIAL
set xs {}
set ys {}
for {set i -20} {$i <= 20} {incr i} {
    set x [expr {$i*0.005}]
    lappend xs $x
    lappend ys [expr {0.001 + 0.5*$x - 0.12*$x*$x + 0.3*$x**3}]
}
lassign [fit_polynomial $xs $ys 3 0.1] a0 a1 a2 a3
puts "check_polynomial = [expr {abs($a0 - 0.001) < 1e-9 && abs($a1 - 0.5) < 1e-9 && abs($a2 + 0.12) < 1e-9 && abs($a3 - 0.3) < 1e-9}]"

# SCALE AND B BACK FROM A SYNTHETIC CHAIN, BOTH SIGNS OF B
foreach b {0.2 -0.2} {
    set xs {}
    set ys {}
    for {set i -20} {$i <= 20} {incr i} {
        set x [expr {$i*0.005}]
        lappend xs $x
        lappend ys [expr {0.5*0.6*[shaped_tanh [expr {$x/0.6}] $b]}]
    }
    lassign [fit_polynomial $xs $ys 4 0.1] a0 a1 a2
    set p1db [expr {0.6*[shaped_tanh_p1db $b]}]
    lassign [fit_compression $p1db [expr {$a2/$a1}]] scale fitted_b
    puts "b $b: scale $scale fitted $fitted_b"
    set name [expr {$b > 0 ? "positive" : "negative"}]
    puts "check_scale_$name = [expr {abs($scale/0.6 - 1) < 0.02}]"
    puts "check_b_$name = [expr {abs($fitted_b/$b - 1) < 0.03}]"
}

# COMPRESSION POINT
# -0.5 dB at 0.2 V and -1.5 dB at 0.3 V give 0.25 V.
set amplitudes {0.01 0.1 0.2 0.3 0.4}
set gains [list 0.5 0.5 [expr {0.5*10**(-0.5/20)}] [expr {0.5*10**(-1.5/20)}] [expr {0.5*10**(-3/20)}]]
set point [compression_point $amplitudes $gains]
puts "check_point = [expr {abs($point - 0.25) < 0.001}]"
