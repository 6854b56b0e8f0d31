compression point script with a curve that never reaches 1 dB
* expect: error
v1 a 0 1
r1 a 0 1k

.control
op
setplot const
let amplitude = vector(4)
let amplitude[1] = 0.1
let amplitude[2] = 0.2
let amplitude[3] = 0.3
let gain = 0.5 + 0*amplitude
source $ROOT/benches/measure/compression_point.ctl
print compression_input
.endc
.end
