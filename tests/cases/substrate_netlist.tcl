# Known rewrite of a made-up netlist: every terminal in the substrate of the two
# listed subcircuits moves to the node substrate, in either node order, and the
# unlisted subcircuit and the top level keep their lines.
source scripts/substrate.tcl

set text {* made-up cells
.subckt amp VDD VSS IN OUT
XM1 OUT IN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM2 OUT IN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XR1 OUT N1 VSS rppd w=1e-6 l=2e-6 m=1 b=0
XC1 OUT VSS cparasitic C=5f
XC2 IN OUT cparasitic C=1f
XC3 VDD OUT cap_cmim w=5e-6 l=5e-6 m=1
XC4 VSS N1 cparasitic C=2f
XW1 N1 VSS ddnwpsub w=2u l=2u mf=2
XM3 N1 IN
+ VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends
.subckt top VDD VSS A B
xa VDD VSS A B amp
XM4 A B VSS vss sg13_lv_nmos w=1u l=0.13u
xr A B Rparasitic R=2
.ends
.subckt other VDD VSS A
XM5 A A VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends
xtop VDD VSS A B top
}

lassign [carrySubstrate $text {amp top} VSS substrate] rewritten carried
set lines [split $rewritten \n]
proc has {lines line} {
    return [expr {[lsearch -exact $lines $line] >= 0}]
}

puts "check_global = [expr {[lindex $lines 0] eq {.global substrate}}]"
puts "check_nmos = [has $lines {XM1 OUT IN VSS substrate sg13_lv_nmos w=1u l=0.13u ng=1 m=1}]"
puts "check_pmos = [has $lines {XM2 OUT IN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1}]"
puts "check_rppd = [has $lines {XR1 OUT N1 substrate rppd w=1e-6 l=2e-6 m=1 b=0}]"
puts "check_wire_second = [has $lines {XC1 OUT substrate cparasitic C=5f}]"
puts "check_wire_first = [has $lines {XC4 substrate N1 cparasitic C=2f}]"
puts "check_coupling = [has $lines {XC2 IN OUT cparasitic C=1f}]"
puts "check_mim = [has $lines {XC3 VDD OUT cap_cmim w=5e-6 l=5e-6 m=1}]"
puts "check_well = [has $lines {XW1 N1 substrate ddnwpsub w=2u l=2u mf=2}]"
puts "check_continued = [has $lines {XM3 N1 IN VSS substrate sg13_lv_nmos w=1u l=0.13u}]"
puts "check_case = [has $lines {XM4 A B VSS substrate sg13_lv_nmos w=1u l=0.13u}]"
puts "check_instance = [has $lines {xa VDD VSS A B amp}]"
puts "check_unlisted = [has $lines {XM5 A A VSS VSS sg13_lv_nmos w=1u l=0.13u}]"
puts "check_top = [has $lines {xtop VDD VSS A B top}]"
puts "check_count = [expr {[llength $carried] == 7}]"
puts "check_entry = [expr {[lsearch -exact $carried {top XM4 sg13_lv_nmos}] >= 0}]"
puts "check_lines = [expr {[llength $lines] == [llength [split $text \n]]}]"

# Kit cells wanted by a top level, pulled from a made-up library
set top {.subckt chip VDD VSS A Y
x1 Y A VDD VSS sg13g2_inv_1
x2 Y A VDD VSS sg13g2_inv_1
XC1 Y VSS cparasitic C=1f
.ends}
set library {.subckt sg13g2_buf_1 X A VDD VSS
XN0 net1 A VSS VSS sg13_lv_nmos w=550.00n l=130.00n
.ends
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n
.ends}
set wanted [undefinedModels $top]
puts "check_wanted = [expr {$wanted eq {sg13g2_inv_1 cparasitic}}]"
set cells [librarySubcircuits $library sg13g2_inv_1]
puts "check_library = [expr {[llength [split $cells \n]] == 4 && [string match {.subckt sg13g2_inv_1 *} $cells]}]"
