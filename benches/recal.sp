proberail code override and re-calibration after the power-up calibration, supply settled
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
* A 10 mV TAP pulse after DONE rises gives the gain.
vtap TAP_QUIET 0 pwl(0 0 1.26u 0 1.26005u 0.01 1.3u 0.01 1.30005u 0)
rtap TAP_S TAP 25

* TAP BOUNCE DURING THE RE-CALIBRATION
* A level (tap_dc) and a tone (tap_tone peak at tap_frequency) on the tap
* from just after the request until after the last decision of search B
* (1.985 us). The tap is quiet again 14 ns before cal falls, so the offset
* window after done sees the calibration alone.
.param tap_dc=0 tap_tone=0 tap_frequency=1g
vbounce BOUNCE 0 pwl(0 0 1.41u 0 1.411u 1 1.99u 1 1.991u 0)
vtone TONE 0 sin(0 1 {tap_frequency})
btap TAP_S TAP_QUIET v = v(bounce)*({tap_dc} + {tap_tone}*v(tone))
vtone_level TONE_LEVEL 0 {tap_tone}
vref REF_S 0 0
rref REF_S REF 25

* OUTPUT MODE
vmux MUX_S 0 {mux*vdd}
rmux MUX_S MUX 25

* OVERRIDE AND REQUEST
* The override code is 16 when search A ended at 32 or above and 48 otherwise,
* so it lies across mid-scale and about 16 codes from the calibrated one in
* every sample. It is taken from the readout of search A, which holds from the
* end of that search to the next one, well before override_en rises.
vover_en OVER_EN_S 0 pwl(0 0 1.3u 0 1.30005u {vdd} 1.36u {vdd} 1.36005u 0)
rover_en OVER_EN_S OVERRIDE_EN 25
bover5 OVER5_S 0 v={vdd} - v(a5)
rover5 OVER5_S OVERRIDE5 25
vover4 OVER4_S 0 {vdd}
rover4 OVER4_S OVERRIDE4 25
vrecal RECAL_S 0 pwl(0 0 1.4u 0 1.40005u {vdd} 1.43u {vdd} 1.43005u 0)
rrecal RECAL_S RECAL 25

* CHIP
xdut VDD VSS TAP REF OUTT OUTR CLK CAL SWAP CMP_EN MUX D5 D4 D3 D2 D1 D0 DEC proberail
xlogic VDD VSS CLK RST_N DEC RECAL MUX OVERRIDE_EN OVERRIDE5 OVERRIDE4 VSS VSS VSS VSS
+ D5 D4 D3 D2 D1 D0 CAL SWAP CMP_EN DONE RANGE
+ A5 A4 A3 A2 A1 A0 B5 B4 B3 B2 B1 B0 cal_ctrl_sim
xloadt VDD OUTT VSS pad_load
xloadr VDD OUTR VSS pad_load

* NOISE AT ONE PAD
* As in the offset bench, the chain's output noise is one current into OUTT
* that takes a new seeded gaussian value once a clock period and acts while
* DONE is low. It therefore acts in the re-calibration too, and the windows
* after each DONE rise see the trimmed chain alone.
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
* takes about 45% off the run. No judged figure moved by a tenth of its
* margin (CI budget note, comparison of tolerances).
.options reltol=1e-3

.control
source $ROOT/benches/noise_size.ctl

* TONE FROM THE OPERATING POINT
let tone_on = op1.tone_level ne 0

save v(vdd) v(outt) v(outr) v(done) v(cal) v(cmp_en) v(recal) v(override_en)
+ v(override5) v(override4) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(a5)
+ v(tap) v(xdut.xana.g1) v(xdut.xana.g2)
* Steps of at most 1 ns between the edges, which the simulator resolves on its
* own. A tone on the tap needs 20 steps a period, which the source does not
* ask for by itself.
if tone_on
  tran 1n 2.04u 0 50p
else
  tran 1n 2.04u
end
meas tran supply find v(vdd) at=10n
let half = 0.5*supply
let period = 10e-9
let vdiff = v(outt) - v(outr)
let code_vec = 32*(v(d5) gt half) + 16*(v(d4) gt half) + 8*(v(d3) gt half) + 4*(v(d2) gt half) + 2*(v(d1) gt half) + (v(d0) gt half)

* POWER-UP CALIBRATION
meas tran t_done when v(done)=$&half rise=1
meas tran t_search when v(cmp_en)=$&half rise=1
meas tran code_first find code_vec at=1.25u
meas tran diff_first avg vdiff from=1.23u to=1.26u
meas tran diff_step avg vdiff from=1.28u to=1.3u
let gain = (diff_step - diff_first)/0.01
let offset_first_mv = diff_first/gain*1e3

* TRIM STEP FROM THE SEARCH
* Code 32 through the bias wait and the second trial of search A (16 or 48)
* give the step that the calibration itself sees. Each window spans whole
* clock cycles, so the comparator kickback averages out alike.
let t_second = t_search + 4*period
let t_second_start = t_second + period
let t_second_end = t_second + 4*period
meas tran diff_wait avg vdiff from=0.35u to=0.65u
meas tran code_trial find code_vec at=$&t_second_start
meas tran diff_trial avg vdiff from=$&t_second_start to=$&t_second_end
let trim_step_signed = (diff_trial - diff_wait)/(code_trial - 32)/gain*1e3
let trim_step_mv = abs(trim_step_signed)

* CODE OVERRIDE
meas tran t_override when v(override_en)=$&half rise=1
meas tran t_override_off when v(override_en)=$&half fall=1
meas tran override_code find code_vec at=1.35u
let target_vec = 32*(v(override5) gt half) + 16*(v(override4) gt half)
meas tran override_target find target_vec at=1.35u
meas tran diff_override avg vdiff from=1.335u to=1.36u
meas tran code_returned find code_vec at=1.395u
meas tran diff_returned avg vdiff from=1.39u to=1.4u
meas tran done_override min v(done) from=1.3u to=1.4u
meas tran cal_override max v(cal) from=1.3u to=1.4u
let override_codes_apart = override_target - code_first
let override_step_mv = (diff_override - diff_first)/gain*1e3
let override_expected_mv = override_codes_apart*trim_step_signed
let override_step_error_mv = override_step_mv - override_expected_mv
let override_step_error_steps = override_step_error_mv/trim_step_mv
let override_code_error = override_code - override_target
let override_return_error = code_returned - code_first
let override_return_mv = (diff_returned - diff_first)/gain*1e3
let override_done_high = done_override gt half
let override_cal_low = cal_override lt half

* RE-CALIBRATION
* Each event is measured from the request on, and one that never comes fails
* its measure, which voids the run.
meas tran t_request when v(recal)=$&half rise=1
meas tran t_done_fall when v(done)=$&half fall=1 td=$&t_request
meas tran t_cal_rise when v(cal)=$&half rise=1 td=$&t_request
meas tran t_search_again when v(cmp_en)=$&half rise=1 td=$&t_request
meas tran t_done_again when v(done)=$&half rise=1 td=$&t_request
meas tran code_second find code_vec at=2.02u
meas tran diff_second avg vdiff from=2.01u to=2.04u
let recal_done_us = (t_done_again - t_request)*1e6
let recal_cycles = (t_done_again - t_request)/period
let done_low_cycles = (t_done_again - t_done_fall)/period
let cal_delay_ns = (t_cal_rise - t_done_fall)*1e9
let search_delay_cycles = (t_search_again - t_done_fall)/period
let code_change = code_second - code_first
let offset_second_mv = diff_second/gain*1e3

* GATES DURING THE RE-CALIBRATION
* From the start of search A to the last decision of search B
let gate_diff = v(xdut.xana.g1) - v(xdut.xana.g2)
meas tran gate_shift avg gate_diff from=1.465u to=1.985u
meas tran tap_low min v(tap) from=1.465u to=1.985u
meas tran tap_high max v(tap) from=1.465u to=1.985u
let gate_shift_mv = gate_shift*1e3
let tap_low_mv = tap_low*1e3
let tap_high_mv = tap_high*1e3
let gain_db = 20*log10(gain)
let done_us = t_done*1e6

print done_us code_first offset_first_mv gain_db trim_step_mv code_trial
print override_target override_code override_codes_apart override_step_mv override_expected_mv
print override_step_error_mv override_step_error_steps override_code_error override_return_error override_return_mv
print override_done_high override_cal_low
print recal_done_us recal_cycles done_low_cycles cal_delay_ns search_delay_cycles
print code_second code_change offset_second_mv
print gate_shift_mv tap_low_mv tap_high_mv
print noise_out_uv cmp_noise_uv cmp_int_ns
.endc
.end
