proberail comparator input offset by bisection
* The comparator alone, reset from an operating point with EVAL_N high,
* then one evaluation. Each trial starts afresh, so the previous decision
* leaves nothing behind, and the input difference halves the interval
* that holds the trip point.

.param vcm=0.15 vdiff=0

* SUPPLY AND EVALUATION
vsup VDD 0 {vdd}
vgnd VSS 0 0
veval EVAL_N_S 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
reval EVAL_N_S EVAL_N 25

* INPUTS AROUND THE COMMON MODE THROUGH 25 OHM
vinp INP_S 0 {vcm + 0.5*vdiff}
rinp INP_S INP 25
vinn INN_S 0 {vcm - 0.5*vdiff}
rinn INN_S INN 25
* swap switch and wire at each input
cinp INP VSS 20f
cinn INN VSS 20f

xdut VDD VSS INP INN EVAL_N DEC comparator
* logic input and wire
cdec DEC VSS 10f

.control
save v(vdd) v(dec)
* The range holds more than 4 sigma of the drawn comparator at tt. Ten
* steps leave 10 uV, where the decision still settles within the 5 ns of
* evaluation.
let bisect_low = -4e-3
let bisect_high = 4e-3
let bisect_steps = 10
let bisect_step = 20e-12
let bisect_stop = 6e-9
source $ROOT/benches/measure/comparator_bisect.ctl
print offset_mv
.endc
.end
