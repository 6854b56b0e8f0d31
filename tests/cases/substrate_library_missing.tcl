# expect: error
# A kit cell that the library does not hold must stop the bench.
source scripts/substrate.tcl
set library {.subckt sg13g2_buf_1 X A VDD VSS
XN0 net1 A VSS VSS sg13_lv_nmos w=550.00n l=130.00n
.ends}
librarySubcircuits $library {sg13g2_buf_1 sg13g2_inv_1}
