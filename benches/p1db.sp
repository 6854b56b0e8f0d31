proberail input compression with a 100 MHz tone on TAP
.include $ROOT/benches/chain_static.spice

* TONE ON TAP THROUGH 25 OHM
vtap TAP_S 0 sin(0 0.01 100meg)
rtap TAP_S TAP 25
vref REF_S 0 0
rref REF_S REF 25

.control
setplot const
let amplitude = vector(8)
let amplitude[0] = 0.01
let amplitude[1] = 0.12
let amplitude[2] = 0.25
let amplitude[3] = 0.4
let amplitude[4] = 0.5
let amplitude[5] = 0.6
let amplitude[6] = 0.7
let amplitude[7] = 0.8
let gain = vector(8)
let out_min_t = 0
let out_min_r = 0

* FUNDAMENTAL OVER TWO PERIODS AT EACH AMPLITUDE
* Steps of at most 20 ps, 500 a period of the tone, which the correlation
* integrates; 10 ps gave the same figures in twice the time (CI budget note).
let k = 0
while k < 8
  let tone = amplitude[k]
  alter @vtap[sin] = [ 0 $&tone 100meg ]
  tran 20p 40n
  let tone_signal = v(outt) - v(outr)
  let tone_freq = 1e8
  let window_start = 20e-9
  let window_stop = 40e-9
  source $ROOT/benches/measure/tone_amplitude.ctl
  let const.gain[const.k] = tone_amplitude/const.tone
  if const.k = 1
    meas tran min_t min v(outt) from=20n to=40n
    meas tran min_r min v(outr) from=20n to=40n
    let const.out_min_t = min_t
    let const.out_min_r = min_r
  end
  let const.k = const.k + 1
end
setplot const

* CURVE FOR THE DATASHEET
setplot new
let input_mv = const.amplitude*1e3
let output_mv = const.gain*const.amplitude*1e3
setscale input_mv
wrdata compression.dat output_mv
setplot const

* 1 DB POINT
source $ROOT/benches/measure/compression_point.ctl
print compression_db
let out_min_mv = out_min_t*1e3
print out_min_mv
let out_min_mv = out_min_r*1e3
print out_min_mv
let p1db_mv = compression_input*1e3
print p1db_mv
.endc
.end
