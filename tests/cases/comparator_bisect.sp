comparator bisection against an ideal comparator 0.3 mV off
* DEC rises once INP - INN passes +0.3 mV, so the trip point is +0.3 mV.
* Ten steps over +-4 mV leave 7.8 uV.
.param vdiff=0
vsup VDD 0 1.2
vinp INP 0 {0.15 + 0.5*vdiff}
vinn INN 0 {0.15 - 0.5*vdiff}
bdec DEC 0 v = (v(inp) - v(inn) > 0.3m) ? v(vdd) : 0
.control
save v(vdd) v(dec)
let bisect_low = -4e-3
let bisect_high = 4e-3
let bisect_steps = 10
let bisect_step = 0.1e-9
let bisect_stop = 1e-9
source $ROOT/benches/measure/comparator_bisect.ctl
print offset_mv
let check_offset = abs(offset_mv - 0.3) lt 0.01
print check_offset
.endc
.end
