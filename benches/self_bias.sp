proberail self-bias loop current at its operating point
.include $ROOT/build/netlist/startup.spice

* SUPPLY
vsup VDD 0 {vdd}
vgnd VSS 0 0

* The bias block has its own ground source, so that its current is the sum of the two branches of the loop.
vloop VSS_LOOP 0 0

* BLOCK AND ITS START-UP
xdut VDD VSS_LOOP VBP NB self_bias
xstart VDD VSS VBP NB startup

.control
op
let i_loop_ua = i(vloop)/2*1e6
let vsg_m5_mv = (v(vdd) - v(vbp))*1e3
let r1_drop_mv = (v(vdd) - v(xdut.sr))*1e3
let nb_mv = v(nb)*1e3
print i_loop_ua vsg_m5_mv r1_drop_mv nb_mv
.endc
.end
