# expect: error
# A listed cell that the netlist does not define must stop the rewrite.
source scripts/substrate.tcl
set text {.subckt amp VDD VSS IN OUT
XM1 OUT IN VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends}
carrySubstrate $text {amp out_buffer} VSS substrate
