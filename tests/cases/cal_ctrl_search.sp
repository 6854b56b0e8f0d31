cal_ctrl through d_cosim against an ideal comparison with a known null
* The decision compares the trim code with a null of 40.5 codes, shifted by
* a comparator offset of 7.3 codes that changes sign with SWAP. Search A must
* end at 33, search B at 47, and the applied code at (33 + 47 + 1) >> 1 = 40.
.param vdd=1.2
.include $ROOT/spice/cal_ctrl_cosim.spice

vsup VDD 0 1.2
vclk CLK 0 pulse(0 1.2 5n 50p 50p 4.95n 10n)
vrst RST_N 0 pwl(0 0 50n 0 50.05n 1.2)
* Re-calibration request and code override held idle
xlogic VDD 0 CLK RST_N DEC 0 0 0 0 0 0 0 0 0
+ D5 D4 D3 D2 D1 D0 CAL SWAP CMP_EN DONE RANGE
+ A5 A4 A3 A2 A1 A0 B5 B4 B3 B2 B1 B0 cal_ctrl_sim

* IDEAL DECISION, DEC = 1 WHEN THE FIRST COMPARATOR INPUT IS HIGHER
bcode CODE 0 v = 32*(v(d5) > 0.6) + 16*(v(d4) > 0.6) + 8*(v(d3) > 0.6) + 4*(v(d2) > 0.6) + 2*(v(d1) > 0.6) + (v(d0) > 0.6)
bdec DEC 0 v = 1.2*((v(swap) > 0.6) ? (v(code) < 40.5 + 7.3) : (v(code) > 40.5 - 7.3))

.control
tran 0.1n 1.4u
meas tran t_done when v(done)=0.6 rise=1
let cycles = (t_done - 50e-9)/10e-9
let half = 0.6
let code_vec = 32*(v(d5) gt half) + 16*(v(d4) gt half) + 8*(v(d3) gt half) + 4*(v(d2) gt half) + 2*(v(d1) gt half) + (v(d0) gt half)
let a_vec = 32*(v(a5) gt half) + 16*(v(a4) gt half) + 8*(v(a3) gt half) + 4*(v(a2) gt half) + 2*(v(a1) gt half) + (v(a0) gt half)
let b_vec = 32*(v(b5) gt half) + 16*(v(b4) gt half) + 8*(v(b3) gt half) + 4*(v(b2) gt half) + 2*(v(b1) gt half) + (v(b0) gt half)
meas tran code find code_vec at=1.35u
meas tran code_a find a_vec at=1.35u
meas tran code_b find b_vec at=1.35u
meas tran range_level find v(range) at=1.35u
meas tran cal_level find v(cal) at=1.35u
meas tran reset_code find code_vec at=45e-9
print cycles code code_a code_b range_level cal_level reset_code
let check_code_a = code_a eq 33
let check_code_b = code_b eq 47
let check_code = code eq 40
let check_range = range_level lt 0.6
let check_cal_released = cal_level lt 0.6
let check_reset_code = reset_code eq 32
let check_cycles = abs(cycles - 118) lt 1
print check_code_a check_code_b check_code check_range check_cal_released check_reset_code check_cycles
.endc
.end
