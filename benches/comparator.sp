comparator probe
vsup VDD 0 {vdd}
vgnd VSS 0 0
vclk CLK 0 {vdd}
vinp INP 0 0.15
vinn INN 0 0.15
xdut VDD VSS INP INN CLK DEC comparator
.control
op
print v(dec)
.endc
.end
