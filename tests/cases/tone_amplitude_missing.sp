tone amplitude script with no signal given
* expect: error
v1 a 0 sin(0 0.25 100meg)
r1 a 0 1k

.control
tran 10p 40n
let tone_freq = 1e8
let window_start = 20e-9
let window_stop = 40e-9
source $ROOT/benches/measure/tone_amplitude.ctl
print tone_amplitude
.endc
.end
