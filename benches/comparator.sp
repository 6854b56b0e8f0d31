proberail comparator decisions, hold through the reset phase and input offset
* The comparator alone, clocked at 100 MHz. Each input difference is set
* 100 ps after a rising edge and decided in the low phase that follows.

* TIMING AND STAIRCASE
.param vcm=0.15
.param period=10n edge=50p
.param stair_start=105.1n stair_step=0.2m stair_half=16
* The levels sit half a step off zero. At an exact zero the nominal
* comparator stays metastable for most of the low phase, and rounding in the
* simulator decides when it resolves.
.func stair_level(n) {stair_step*(stair_half + 0.5 - abs(2*stair_half - n))}
.func stair_count(t) {floor((t - stair_start)/period)}
.func stair_index(t) {min(stair_count(t), 4*stair_half)}
.func stair_before(n) {n < 1 ? 0 : stair_level(n - 1)}
.func stair_ramp(t) {stair_count(t) > 4*stair_half ? 1 : min(1, (t - stair_start - period*stair_count(t))/edge)}

* SUPPLY AND CLOCK
vsup VDD 0 {vdd}
vgnd VSS 0 0
veval EVAL_N_S 0 pulse(0 {vdd} 5n {edge} {edge} 4.95n {period})
reval EVAL_N_S EVAL_N 25

* STEP TESTS
* differences in mV: 50 -50 2 -2 0.5 -0.5 50 -0.5 -50 0.5
vsteps STEP_DIFF 0 pwl(0 50m 15.1n 50m 15.15n -50m 25.1n -50m 25.15n 2m 35.1n 2m 35.15n -2m
+ 45.1n -2m 45.15n 0.5m 55.1n 0.5m 55.15n -0.5m 65.1n -0.5m 65.15n 50m 75.1n 50m 75.15n -0.5m
+ 85.1n -0.5m 85.15n -50m 95.1n -50m 95.15n 0.5m 105.1n 0.5m 105.15n 0)

* OFFSET STAIRCASE
* One level per cycle, stair_step apart, from -stair_half steps up to
* +stair_half steps and back down, so that the upward and downward trip
* points give offset and hysteresis. Each level moves on a 50 ps ramp.
bstair STAIR 0 v = time < stair_start ? 0 :
+ stair_before(stair_index(time))
+ + (stair_level(stair_index(time)) - stair_before(stair_index(time)))*stair_ramp(time)

* INPUTS AROUND THE COMMON MODE THROUGH 25 OHM
binp INP_S 0 v = vcm + 0.5*(v(STEP_DIFF) + v(STAIR))
rinp INP_S INP 25
binn INN_S 0 v = vcm - 0.5*(v(STEP_DIFF) + v(STAIR))
rinn INN_S INN 25
* swap switch and wire at each input
cinp INP VSS 20f
cinn INN VSS 20f

xdut VDD VSS INP INN EVAL_N DEC comparator
* logic input and wire
cdec DEC VSS 10f

* NOISE FIXTURE AT THE BENCH COMMON MODE
.include $ROOT/benches/comparator_noise.spice
vnoise_cm NOISE_CM VSS {vcm}

* TOLERANCE
* The configuration's reltol of 1e-4 is loosened for this deck alone, which
* takes about a third off the run. No judged figure moved by a tenth of its
* margin at any corner (CI budget note, comparison of tolerances).
.options reltol=1e-3

.control
save v(vdd) v(dec) v(step_diff) v(stair) v(noise_cm)
+ v(xfree_cmp.xp) v(xfree_cmp.xn) v(xfree_cmp.outp) v(xfree_cmp.outn)
* A 50 ps step gives the same trip points as 10 ps in a third of the time.
tran 50p 760n
let t_end = time[length(time) - 1]
if t_end lt 759.9e-9
  echo "comparator: transient stopped at $&t_end s"
  quit 1
end

* INTEGRATION TIME OF THE FREE COMPARATOR
* From its XP/XN mean rising through 20 mV, after the dip of the tail's turn-on,
* to its outputs' mean reaching a tenth of the supply, where the latch has
* taken over. The held comparator sits at the XP/XN mean of mid-integration.
let free_x = 0.5*(v(xfree_cmp.xp) + v(xfree_cmp.xn))
let free_out = 0.5*(v(xfree_cmp.outp) + v(xfree_cmp.outn))
let free_out_level = 0.1*v(vdd)[0]
meas tran cmp_vcm find v(noise_cm) at=1n
meas tran cmp_int_start when free_x=0.02 rise=1
meas tran cmp_int_end when free_out=$&free_out_level rise=1
let cmp_int_middle = 0.5*(cmp_int_start + cmp_int_end)
meas tran cmp_hold find free_x at=$&cmp_int_middle
setplot const
let cmp_int_ns = (tran1.cmp_int_end - tran1.cmp_int_start)*1e9
let cmp_band = 0.5e9/cmp_int_ns
let cmp_hold_mv = tran1.cmp_hold*1e3
let cmp_vcm = tran1.cmp_vcm
let cmp_hold = tran1.cmp_hold
setplot tran1

* UNIFORM GRID FOR READING DEC
* The cycle count and stop time follow stair_half: ten step tests, then
* 4*stair_half + 1 staircase levels.
linearize v(vdd) v(dec) v(step_diff) v(stair)
let t_step = 50e-12
let cycles = 75
let tests = 10
let supply = v(vdd)[floor(1e-9/t_step + 0.5)]
let half = 0.5*supply

* DEC AT THE END OF EACH LOW PHASE AND THROUGH THE HIGH PHASE
* The logic samples DEC on the rising edge, so the decision is read 100 ps
* before it and must hold until the next falling edge.
let bits = vector(cycles)
let diffs = vector(cycles)
let unstable = 0
let c = 0
while c < cycles
  let i_decided = floor((14.9e-9 + 10e-9*c)/t_step + 0.5)
  let i_early = floor((15.3e-9 + 10e-9*c)/t_step + 0.5)
  let i_late = floor((19.9e-9 + 10e-9*c)/t_step + 0.5)
  let bit = v(dec)[i_decided] gt half
  if (v(dec)[i_early] gt half) ne bit
    let unstable = unstable + 1
  end
  if (v(dec)[i_late] gt half) ne bit
    let unstable = unstable + 1
  end
  let bits[c] = bit
  let diffs[c] = v(step_diff)[i_decided] + v(stair)[i_decided]
  let c = c + 1
end
let dec_stable = (unstable eq 0)

source $ROOT/benches/measure/comparator_trips.ctl
if trips_valid
  print dec_errors dec_stable offset_mv hysteresis_mv
else
  print dec_errors dec_stable
end

* NOISE ESTIMATE
* ngspice's devices are silent in transient, so this is an estimate: the held
* comparator's input-referred noise from 1 MHz to 1/(2 T), T the integration
* time above.
alterparam cmp_noise_hold = $&const.cmp_hold
alterparam cmp_noise_vcm = $&const.cmp_vcm
reset
noise v(xnoise_cmp.xp, xnoise_cmp.xn) vnoise_inp dec 40 1meg $&const.cmp_band
let cmp_noise_uv = inoise_total*1e6
let cmp_int_ns = const.cmp_int_ns
let cmp_band_mhz = const.cmp_band*1e-6
let cmp_hold_mv = const.cmp_hold_mv
print cmp_noise_uv cmp_int_ns cmp_band_mhz cmp_hold_mv
.endc
.end
