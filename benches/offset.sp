proberail offset before and after calibration, supply settled
.include $ROOT/spice/proberail.spice
.include $ROOT/spice/cal_ctrl_cosim.spice
.include $ROOT/benches/pad_load.spice

* SUPPLY, CLOCK AND RESET
vsup VDD 0 {vdd}
vgnd VSS 0 0
vclk CLK_S 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
rclk CLK_S CLK 25
vrst RST_S 0 pwl(0 0 50n 0 50.05n {vdd})
rrst RST_S RST_N 25

* INPUTS
* Both gates sit on the reference until a 10 mV TAP step measures the gain.
vtap TAP_S 0 pwl(0 0 1.4u 0 1.40005u 0.01)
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

* NOISE AT ONE PAD
* The chain's output noise is lumped into one current into OUTT. It is white
* far beyond the clock and the comparator samples the pads once a period, so
* each decision sees an independent draw: the current takes a new gaussian
* value 0.5 ns after each rising clock edge, 4.5 ns before the comparator
* evaluates, and holds it. Its rms is the output noise from .noise over the
* output impedance at the operating point, and the run's seed draws it. It
* acts until DONE rises, so that the offset windows after calibration measure
* the trimmed chain and not the noise. inoise drives the ac and noise runs
* and carries nothing in the transient.
.param noise_current=0
inoise VSS OUTT dc 0 ac 1
vdraw DRAW 0 dc 0 trrandom(2 10n 5.5n 1 0)
bnoise VSS OUTT i={noise_current}*v(draw)*(v(done) < {vdd/2} ? 1 : 0)

* COMPARATOR NOISE FIXTURE
* A second comparator held in its integration phase at the pads' common mode
* gives the comparator's share for .noise, and a free one its integration
* time. Both are idle through the calibration.
.include $ROOT/benches/comparator_noise.spice
bnoise_cm NOISE_CM VSS v = 0.5*(v(outt) + v(outr))

* TOLERANCE
* The configuration's reltol of 1e-4 is loosened for this deck alone, which
* halves the run. No judged figure moved by a tenth of its margin at any
* corner (CI budget note, comparison of tolerances).
.options reltol=1e-3

.control
source $ROOT/benches/noise_size.ctl

save v(vdd) v(outt) v(outr) v(done) v(range) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
+ v(a5) v(a4) v(a3) v(a2) v(a1) v(a0) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0)
* Steps of at most 1 ns between the edges, which the simulator resolves on its own.
tran 1n 1.5u
meas tran supply find v(vdd) at=10n
let half = 0.5*supply

* CALIBRATION DONE BEFORE THE OFFSET WINDOW
meas tran t_done when v(done)=$&half rise=1
let done_us = t_done*1e6

* Code 32 with CAL high during the wait gives the raw offset.
let vdiff = v(outt) - v(outr)
meas tran diff_raw avg vdiff from=0.3u to=0.6u
meas tran diff_trimmed avg vdiff from=1.3u to=1.4u
meas tran diff_step avg vdiff from=1.45u to=1.5u
let gain = (diff_step - diff_trimmed)/0.01
let gain_db = 20*log10(gain)
let offset_mv = diff_trimmed/gain*1e3
let raw_offset_mv = diff_raw/gain*1e3

* SEARCH RESULTS FROM THE LOGIC READOUT
let code_vec = 32*(v(d5) gt half) + 16*(v(d4) gt half) + 8*(v(d3) gt half) + 4*(v(d2) gt half) + 2*(v(d1) gt half) + (v(d0) gt half)
let a_vec = 32*(v(a5) gt half) + 16*(v(a4) gt half) + 8*(v(a3) gt half) + 4*(v(a2) gt half) + 2*(v(a1) gt half) + (v(a0) gt half)
let b_vec = 32*(v(b5) gt half) + 16*(v(b4) gt half) + 8*(v(b3) gt half) + 4*(v(b2) gt half) + 2*(v(b1) gt half) + (v(b0) gt half)
meas tran code find code_vec at=1.35u
meas tran code_a find a_vec at=1.35u
meas tran code_b find b_vec at=1.35u
meas tran range_level find v(range) at=1.35u
let range = range_level gt half
let code_difference = code_a - code_b
print offset_mv raw_offset_mv code_a code_b code_difference code range gain_db done_us
let noise_ua = noise_amps*1e6
print noise_out_uv cmp_noise_uv cmp_int_ns ac1.z_out_ohm noise_ua
.endc
.end
