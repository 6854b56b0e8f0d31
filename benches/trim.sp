proberail trim DAC steps over all 64 codes
.include $ROOT/benches/chain_static.spice

* INPUTS AT REST
vtap TAP_S 0 0
rtap TAP_S TAP 25
vref REF_S 0 0
rref REF_S REF 25

.control
op
let supply = v(vdd)
setplot const
let supply = op1.supply
let diff = vector(64)
let diff_high = 0
let diff_low = 0

* GAIN AT CODE 32
* D5 alone high, TAP moved 5 mV either side of REF
alter @vd5[dc] = supply
alter @vtap[dc] = 0.005
op
let const.diff_high = v(outt) - v(outr)
alter @vtap[dc] = -0.005
op
let const.diff_low = v(outt) - v(outr)
alter @vtap[dc] = 0
setplot const
let gain = (diff_high - diff_low)/0.01

* ALL CODES
let code = 0
while code < 64
  source $ROOT/benches/set_code.ctl
  op
  let const.diff[const.code] = v(outt) - v(outr)
  let const.code = const.code + 1
end
setplot const

* STEPS REFERRED TO THE INPUT
let steps = (diff[1,63] - diff[0,62])/gain*1e3
let gain_db = 20*log10(gain)
let lsb_mv = (diff[63] - diff[0])/63/gain*1e3
let span_mv = (diff[63] - diff[0])/2/gain*1e3
let step_max_mv = vecmax(steps)
let step_min_mv = vecmin(steps)
print gain_db lsb_mv span_mv step_max_mv step_min_mv

* TRANSFER FOR THE DATASHEET
setplot new
let code = vector(64)
let offset_mv = const.diff/const.gain*1e3
setscale code
wrdata trim_transfer.dat offset_mv
.endc
.end
