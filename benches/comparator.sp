proberail comparator decisions, hold through the reset phase and input offset
* The comparator alone, clocked at 100 MHz. Each input difference is set
* 100 ps after a rising edge and decided in the low phase that follows.

* TIMING AND STAIRCASE
.param vcm=0.15
.param period=10n edge=50p
.param stair_start=105.1n stair_step=0.2m stair_half=16
.func stair_level(n) {stair_step*(stair_half - abs(2*stair_half - n))}
.func stair_count(t) {floor((t - stair_start)/period)}
.func stair_index(t) {min(stair_count(t), 4*stair_half)}
.func stair_before(n) {n < 1 ? 0 : stair_level(n - 1)}
.func stair_ramp(t) {stair_count(t) > 4*stair_half ? 1 : min(1, (t - stair_start - period*stair_count(t))/edge)}

* SUPPLY AND CLOCK
vsup VDD 0 {vdd}
vgnd VSS 0 0
vclk CLK_S 0 pulse(0 {vdd} 5n {edge} {edge} 4.95n {period})
rclk CLK_S CLK 25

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

xdut VDD VSS INP INN CLK DEC comparator
* logic input and wire
cdec DEC VSS 10f

.control
save v(vdd) v(dec) v(step_diff) v(stair)
* A 50 ps step gives the same trip points as 10 ps in a third of the time.
tran 50p 760n
let t_end = time[length(time) - 1]
if t_end lt 759.9e-9
  echo "comparator: transient stopped at $&t_end s"
  quit 1
end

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
.endc
.end
