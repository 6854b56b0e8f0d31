proberail start-up and calibration from a 1 us supply ramp
.include $ROOT/spice/proberail.spice
.include $ROOT/spice/cal_ctrl_cosim.spice
.include $ROOT/benches/pad_load.spice

* SUPPLY, CLOCK AND RESET
vsup VDD 0 pwl(0 0 1u {vdd})
vgnd VSS 0 0
vclk CLK_S 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
rclk CLK_S CLK 25
vrst RST_S 0 pwl(0 0 950n 0 950.05n {vdd})
rrst RST_S RST_N 25

* INPUTS
* 40 mV step on TAP well after calibration is done
vtap TAP_S 0 pwl(0 0 2.2u 0 2.20005u 0.04)
rtap TAP_S TAP 25
vref REF_S 0 0
rref REF_S REF 25

* OUTPUT MODE
vmux MUX_S 0 {mux*vdd}
rmux MUX_S MUX 25

* CHIP
xdut VDD VSS TAP REF OUTT OUTR CLK CAL SWAP CMP_EN MUX D5 D4 D3 D2 D1 D0 DEC proberail
* Re-calibration request and code override held idle
xlogic VDD VSS CLK RST_N DEC VSS MUX VSS VSS VSS VSS VSS VSS VSS
+ D5 D4 D3 D2 D1 D0 CAL SWAP CMP_EN DONE RANGE
+ A5 A4 A3 A2 A1 A0 B5 B4 B3 B2 B1 B0 cal_ctrl_sim
xloadt VDD OUTT VSS pad_load
xloadr VDD OUTR VSS pad_load

* TOLERANCE
* The configuration's reltol of 1e-4 is loosened for this deck alone, which
* takes about a third off the run. No judged figure moved by a tenth of its
* margin at any corner (CI budget note, comparison of tolerances).
.options reltol=1e-3

.control
save v(vdd) v(outt) v(outr) v(done) v(range) i(vsup) v(xdut.xana.xbias.sr) v(xdut.xana.vbp)
+ v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
+ v(a5) v(a4) v(a3) v(a2) v(a1) v(a0) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0)
* Steps of at most 1 ns between the edges, which the simulator resolves on
* its own; 100 ps steps took half as long again for the same figures
* (CI budget note).
tran 1n 2.35u

* TIMES FROM VDD AT 90%
meas tran vdd_end find v(vdd) at=2.1u
let vdd_90 = 0.9*vdd_end
let vdd_half = 0.5*vdd_end
meas tran t90 when v(vdd)=$&vdd_90 rise=1
meas tran t_done when v(done)=$&vdd_half rise=1
let cal_done_us = (t_done - t90)*1e6

* Bias current is read across the loop resistor, 3.2 kohm of rppd.
let ir = v(vdd) - v(xdut.xana.xbias.sr)
meas tran ir_final avg ir from=2.1u to=2.2u
let bias_error = abs(ir/ir_final - 1)
meas tran t_bias when bias_error=0.1 fall=last
let bias_settled_us = t_bias*1e6

* A bias that settles before VDD reaches 90% counts as up at that moment.
let bias_delay = (t_bias - t90)*1e6
let bias_up_us = abs(bias_delay*(bias_delay gt 0))

* STEP GAIN AND SUPPLY CURRENT
let vdiff = v(outt) - v(outr)
meas tran diff_before avg vdiff from=2.15u to=2.2u
meas tran diff_after avg vdiff from=2.3u to=2.35u
let step_gain_db = 20*log10((diff_after - diff_before)/0.04)
meas tran idd avg i(vsup) from=2.15u to=2.2u
let idd_ma = -idd*1e3

* SEARCH RESULTS
* A dead or inverted comparator drives both searches to the rails, whose
* rounded mean is again code 32, so the two codes and RANGE are judged too.
let code = 32*(v(d5) gt vdd_half) + 16*(v(d4) gt vdd_half) + 8*(v(d3) gt vdd_half) + 4*(v(d2) gt vdd_half) + 2*(v(d1) gt vdd_half) + (v(d0) gt vdd_half)
let a_vec = 32*(v(a5) gt vdd_half) + 16*(v(a4) gt vdd_half) + 8*(v(a3) gt vdd_half) + 4*(v(a2) gt vdd_half) + 2*(v(a1) gt vdd_half) + (v(a0) gt vdd_half)
let b_vec = 32*(v(b5) gt vdd_half) + 16*(v(b4) gt vdd_half) + 8*(v(b3) gt vdd_half) + 4*(v(b2) gt vdd_half) + 2*(v(b1) gt vdd_half) + (v(b0) gt vdd_half)
meas tran final_code find code at=2.2u
meas tran code_a find a_vec at=2.2u
meas tran code_b find b_vec at=2.2u
meas tran range_level find v(range) at=2.2u
let range = range_level gt vdd_half
let code_difference = code_a - code_b
print bias_up_us bias_settled_us cal_done_us step_gain_db idd_ma final_code
print code_a code_b code_difference range

* WAVEFORM FOR THE DATASHEET
let bias_ua = ir/3.2e3*1e6
wrdata startup.dat v(vdd) vdiff v(done) code bias_ua
.endc
.end
