# expect: error
# A kit device that the rewrite does not know may hold a substrate junction.
source scripts/substrate.tcl
set text {.subckt amp VDD VSS IN OUT
XM1 OUT IN VSS VSS sg13_lv_nmos w=1u l=0.13u
XD1 VSS IN dantenna w=0.78u l=0.78u
.ends}
carrySubstrate $text amp VSS substrate
