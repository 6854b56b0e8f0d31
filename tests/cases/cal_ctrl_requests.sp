cal_ctrl through d_cosim: code override and re-calibration request on their bridges
* The same ideal decision as cal_ctrl_search, so calibration applies code 40.
* The override sets 41 (101001) from 1.4 us to 1.6 us, which tells each bridge
* bit apart, and a request at 1.8 us reaches the logic on the edge at 1.825 us,
* so DONE falls there and rises 58 cycles later, at 2.405 us.
.param vdd=1.2
.include $ROOT/spice/cal_ctrl_cosim.spice

vsup VDD 0 1.2
vclk CLK 0 pulse(0 1.2 5n 50p 50p 4.95n 10n)
vrst RST_N 0 pwl(0 0 50n 0 50.05n 1.2)
vrecal RECAL 0 pwl(0 0 1.8u 0 1.80005u 1.2 1.85u 1.2 1.85005u 0)
voverride OVERRIDE_EN 0 pwl(0 0 1.4u 0 1.40005u 1.2 1.6u 1.2 1.60005u 0)
vhigh HIGH 0 1.2
xlogic VDD 0 CLK RST_N DEC RECAL 0 OVERRIDE_EN HIGH 0 HIGH 0 0 HIGH
+ D5 D4 D3 D2 D1 D0 CAL SWAP CMP_EN DONE RANGE
+ A5 A4 A3 A2 A1 A0 B5 B4 B3 B2 B1 B0 cal_ctrl_sim

* IDEAL DECISION, DEC = 1 WHEN THE FIRST COMPARATOR INPUT IS HIGHER
bcode CODE 0 v = 32*(v(d5) > 0.6) + 16*(v(d4) > 0.6) + 8*(v(d3) > 0.6) + 4*(v(d2) > 0.6) + 2*(v(d1) > 0.6) + (v(d0) > 0.6)
bdec DEC 0 v = 1.2*((v(swap) > 0.6) ? (v(code) < 40.5 + 7.3) : (v(code) > 40.5 - 7.3))

.control
tran 0.1n 2.5u
meas tran code_calibrated find v(code) at=1.35u
meas tran code_override find v(code) at=1.5u
meas tran code_returned find v(code) at=1.7u
meas tran done_during find v(done) at=2.0u
meas tran cal_during find v(cal) at=2.0u
meas tran t_fall when v(done)=0.6 fall=1
meas tran t_rise when v(done)=0.6 rise=2
meas tran code_renewed find v(code) at=2.45u
let fall_ns = t_fall*1e9
let rise_ns = t_rise*1e9
print code_calibrated code_override code_returned fall_ns rise_ns code_renewed
let check_code_calibrated = code_calibrated eq 40
let check_code_override = code_override eq 41
let check_code_returned = code_returned eq 40
let check_done_low = done_during lt 0.6
let check_cal_high = cal_during gt 0.6
let check_fall = abs(fall_ns - 1825.1) lt 1
let check_rise = abs(rise_ns - 2405.1) lt 1
let check_code_renewed = code_renewed eq 40
print check_code_calibrated check_code_override check_code_returned check_done_low check_cal_high check_fall check_rise check_code_renewed
.endc
.end
