# expect: error
# An NMOS with three nodes cannot be read, so the rewrite must stop.
source scripts/substrate.tcl
set text {.subckt amp VDD VSS IN OUT
XM1 OUT IN VSS sg13_lv_nmos w=1u l=0.13u
.ends}
carrySubstrate $text amp VSS substrate
