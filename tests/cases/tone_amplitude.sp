tone amplitude script against a known two-tone signal
* 0.25 V at 100 MHz with a 30 degree phase, 0.1 V at 200 MHz and 0.5 V of DC
v1 a 0 sin(0.5 0.25 100meg 0 0 30)
v2 b a sin(0 0.1 200meg)
r1 b 0 1k

.control
tran 10p 40n
let tone_signal = v(b)
let tone_freq = 1e8
let window_start = 20e-9
let window_stop = 40e-9
source $ROOT/benches/measure/tone_amplitude.ctl
let fundamental = tone_amplitude
let tone_freq = 2e8
source $ROOT/benches/measure/tone_amplitude.ctl
let second = tone_amplitude
print fundamental second
let check_fundamental = abs(fundamental/0.25 - 1) lt 0.01
let check_second = abs(second/0.1 - 1) lt 0.01
print check_fundamental check_second
.endc
.end
