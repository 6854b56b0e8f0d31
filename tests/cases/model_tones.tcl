source benches/model/fit.tcl

# 50 NS AT 10 PS
set times {}
set values {}
set pi [expr {acos(-1)}]
for {set i 0} {$i <= 5000} {incr i} {
    set time [expr {$i*10e-12}]
    lappend times $time
    lappend values [expr {0.05 + 0.3*sin(2*$pi*100e6*$time) + 0.2*cos(2*$pi*120e6*$time + 0.3)
                          + 0.003*sin(2*$pi*20e6*$time + 0.4)}]
}
set amplitude [tone_amplitude $times $values 100e6]
puts "check_amplitude = [expr {abs($amplitude - 0.3) < 1e-4}]"

# DC UNDER THE TONES
set mean [record_mean $times $values]
puts "check_mean = [expr {abs($mean - 0.05) < 1e-6}]"

# EACH TONE ORDER AGAINST ITS OWN FIRST TONE
set low_first [second_order_dbc $times $values 100e6 120e6]
set high_first [second_order_dbc $times $values 120e6 100e6]
puts "low_first $low_first high_first $high_first"
puts "check_low_first = [expr {abs($low_first + 40) < 0.05}]"
puts "check_high_first = [expr {abs($high_first - 20*log10(0.003/0.2)) < 0.05}]"
