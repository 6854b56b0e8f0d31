source benches/model/fit.tcl

# A sense stage of gain 0.9 with 4 nV/sqrt(Hz) at its input and buffers of
# 3 nV/sqrt(Hz) each at theirs: 4^2 + 2*(3/0.9)^2 = 38.22.
set frequencies {1e3 1e4 1e5 1e6}
set sense_input {4e-9 4e-9 4e-9 4e-9}
set sense_output {3.6e-9 3.6e-9 3.6e-9 3.6e-9}
set buffer_input {3e-9 3e-9 3e-9 3e-9}
set densities [refer_noise $frequencies $sense_output $sense_input $frequencies $buffer_input]
puts "densities $densities"
puts "check_total = [expr {abs([lindex $densities 0]/(sqrt(16 + 2*(3/0.9)**2)*1e-9) - 1) < 1e-9}]"

# A SILENT BUFFER LEAVES THE SENSE STAGE
set densities [refer_noise $frequencies $sense_output $sense_input $frequencies {0 0 0 0}]
puts "check_silent = [expr {abs([lindex $densities 3]/4e-9 - 1) < 1e-12}]"
