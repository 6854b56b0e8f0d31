# expect: error
# A listed cell with nothing in the substrate leaves the figure without a path.
source scripts/substrate.tcl
set text {.subckt amp VDD VSS IN OUT
XM2 OUT IN VDD VDD sg13_lv_pmos w=2u l=0.13u
XC2 IN OUT cparasitic C=1f
.ends
.subckt other VDD VSS A
XM5 A A VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends}
carrySubstrate $text amp VSS substrate
