source benches/model/decks.tcl

file mkdir build/tests
set path build/tests/model_estimates.spice
set handle [open $path w]
puts $handle {* top level
.subckt spare A B
xcwire_spare A B cparasitic C=99f
.ends spare
.subckt proberail VDD VSS S1 S2 OUTT
xpair VDD VSS S1 S2 sense_pair
xrpath_t OUTT_PIN OUTT Rparasitic R=2
xcwire_s1 S1 VSS cparasitic C=10f
xcwire_clk CMP_EVAL_N VSS cparasitic C=10f
xwell_s1 S1 VSS ddnwpsub w=5.575u
+ l=3.47u mf=2
.ends proberail
.subckt block_wires VSS S1 CMP_EVAL_N
xcwire_s2 S2 VSS cparasitic C=12f
xcwire_clk CMP_EVAL_N VSS cparasitic C=10f
.ends block_wires}
close $handle

# Only the estimates of proberail on the nets given, continuation joined.
set lines [top_level_estimates $path {VDD VSS S1 OUTT_PIN OUTT}]
puts [join $lines \n]
puts "check_count = [expr {[llength $lines] == 3}]"
puts "check_path = [expr {[lindex $lines 0] eq {xrpath_t OUTT_PIN OUTT Rparasitic R=2}}]"
puts "check_wire = [expr {[lindex $lines 1] eq {xcwire_s1 S1 VSS cparasitic C=10f}}]"
puts "check_well = [expr {[lindex $lines 2] eq {xwell_s1 S1 VSS ddnwpsub w=5.575u l=3.47u mf=2}}]"
puts "check_other_net = [expr {[llength [top_level_estimates $path {VDD VSS CMP_EVAL_N}]] == 1}]"
puts "check_subcircuit = [expr {[top_level_estimates $path {VSS S2} block_wires] eq {{xcwire_s2 S2 VSS cparasitic C=12f}}}]"
puts "check_missing = [catch {top_level_estimates $path {VSS S2} wires}]"
