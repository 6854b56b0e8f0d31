# expect: error
# A net that already has the substrate's name would be shorted to it.
source scripts/substrate.tcl
set text {.subckt amp VDD VSS IN OUT
XM1 OUT IN VSS VSS sg13_lv_nmos w=1u l=0.13u
XC1 OUT SUBSTRATE cparasitic C=1f
.ends}
carrySubstrate $text amp VSS substrate
