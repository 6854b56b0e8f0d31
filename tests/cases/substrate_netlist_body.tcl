# expect: error
# An NMOS body on a signal net would need an isolated p-well, which the rewrite
# cannot place on the substrate.
source scripts/substrate.tcl
set text {.subckt amp VDD VSS IN OUT
XM1 OUT IN VSS VSS sg13_lv_nmos w=1u l=0.13u
XM2 VDD IN OUT OUT sg13_lv_nmos w=1u l=0.13u
.ends}
carrySubstrate $text amp VSS substrate
