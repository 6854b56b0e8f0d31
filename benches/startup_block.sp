proberail start-up circuit bringing the self-bias up from a 1 us supply ramp
.include $ROOT/build/netlist/self_bias.spice

* SUPPLY
vsup VDD 0 pwl(0 0 1u {vdd})
vgnd VSS 0 0

* The bias block has its own ground source, so that its current is the sum of the two branches of the loop.
vloop VSS_LOOP 0 0

* BLOCK AND THE LOOP IT STARTS
xdut VDD VSS VBP NB startup
xbias VDD VSS_LOOP VBP NB self_bias

.control
save v(vdd) i(vloop)
tran 1n 4u

meas tran vdd_end find v(vdd) at=3.9u
let vdd_90 = 0.9*vdd_end
meas tran t90 when v(vdd)=$&vdd_90 rise=1

meas tran i_final avg i(vloop) from=3.5u to=4u
let i_loop_ua = i_final/2*1e6
let bias_error = abs(i(vloop)/i_final - 1)
meas tran t_bias when bias_error=0.1 fall=last
let bias_settled_us = t_bias*1e6

* A loop that settles before VDD reaches 90% counts as up at that moment.
* One left in the zero-current state reads as 100 us, so it fails any sensible limit.
let bias_delay = (t_bias - t90)*1e6
let bias_up_us = abs(bias_delay*(bias_delay gt 0)) + 100*(i_loop_ua lt 10)
print bias_up_us bias_settled_us i_loop_ua
.endc
.end
