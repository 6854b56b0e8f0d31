cal_ctrl through d_cosim with the decision stuck high
* Every trial reads too high, so search A ends at 0 and search B at 63, the
* applied code is 32 and RANGE is raised.
.param vdd=1.2
.include $ROOT/spice/cal_ctrl_cosim.spice

vsup VDD 0 1.2
vclk CLK 0 pulse(0 1.2 5n 50p 50p 4.95n 10n)
vrst RST_N 0 pwl(0 0 50n 0 50.05n 1.2)
vdec DEC 0 1.2
* Re-calibration request and code override held idle
xlogic VDD 0 CLK RST_N DEC 0 0 0 0 0 0 0 0 0
+ D5 D4 D3 D2 D1 D0 CAL SWAP CMP_EN DONE RANGE
+ A5 A4 A3 A2 A1 A0 B5 B4 B3 B2 B1 B0 cal_ctrl_sim

.control
tran 0.1n 1.4u
let half = 0.6
let code_vec = 32*(v(d5) gt half) + 16*(v(d4) gt half) + 8*(v(d3) gt half) + 4*(v(d2) gt half) + 2*(v(d1) gt half) + (v(d0) gt half)
let a_vec = 32*(v(a5) gt half) + 16*(v(a4) gt half) + 8*(v(a3) gt half) + 4*(v(a2) gt half) + 2*(v(a1) gt half) + (v(a0) gt half)
let b_vec = 32*(v(b5) gt half) + 16*(v(b4) gt half) + 8*(v(b3) gt half) + 4*(v(b2) gt half) + 2*(v(b1) gt half) + (v(b0) gt half)
meas tran code find code_vec at=1.35u
meas tran code_a find a_vec at=1.35u
meas tran code_b find b_vec at=1.35u
meas tran range_level find v(range) at=1.35u
meas tran done_level find v(done) at=1.35u
print code code_a code_b range_level done_level
let check_code_a = code_a eq 0
let check_code_b = code_b eq 63
let check_code = code eq 32
let check_range = range_level gt 0.6
let check_done = done_level gt 0.6
print check_code_a check_code_b check_code check_range check_done
.endc
.end
