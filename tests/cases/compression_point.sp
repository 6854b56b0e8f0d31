compression point script against curves with known 1 dB points
v1 a 0 1
r1 a 0 1k

.control
op
setplot const
let amplitude = vector(8)
let amplitude[0] = 0.01
let amplitude[1] = 0.1
let amplitude[2] = 0.2
let amplitude[3] = 0.3
let amplitude[4] = 0.4
let amplitude[5] = 0.5
let amplitude[6] = 0.6
let amplitude[7] = 0.7

* COMPRESSION AS THE SQUARE OF THE AMPLITUDE, 1 DB AT 0.45 V
* Linear interpolation between 0.4 and 0.5 V gives 0.4472 V.
let gain = 0.5*10^(-((amplitude/0.45)^2)/20)
source $ROOT/benches/measure/compression_point.ctl
let smooth = compression_input
let check_smooth = abs(smooth - 0.4472) lt 0.001

* EXPANSION FIRST, THEN A STEP THROUGH -1 DB BETWEEN 0.2 AND 0.3 V
* -0.5 dB at 0.2 V and -1.5 dB at 0.3 V give 0.25 V.
let gain = 0*amplitude
let gain[0] = 0.5
let gain[1] = 0.55
let gain[2] = 0.5*10^(-0.5/20)
let gain[3] = 0.5*10^(-1.5/20)
let gain[4] = 0.5*10^(-0.2/20)
let gain[5] = 0.5*10^(-3/20)
let gain[6] = 0.5*10^(-4/20)
let gain[7] = 0.5*10^(-5/20)
source $ROOT/benches/measure/compression_point.ctl
let first = compression_input
let check_first = abs(first - 0.25) lt 0.001
print smooth first
print check_smooth check_first
.endc
.end
