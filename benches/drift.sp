proberail drift of the trimmed offset from the temperature of calibration to 100 C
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
let found = vector(2)
let gain_hot = 0
let diff_hot = 0

* NEAREST CODE AT -20 C AND AT 25 C
* The code whose output difference is smallest stands for a calibration
* without noise or comparator offset at that temperature.
let cal = 0
while cal < 2
  if cal = 0
    option temp = -20
  else
    option temp = 25
  end
  let code = 0
  while code < 64
    source $ROOT/benches/set_code.ctl
    op
    let const.diff[const.code] = v(outt) - v(outr)
    let const.code = const.code + 1
  end
  setplot const
  let best = 0
  let code = 1
  while code < 64
    if abs(diff[code]) lt abs(diff[best])
      let best = code
    end
    let code = code + 1
  end
  let found[cal] = best
  let cal = cal + 1
end

* OFFSET AT 100 C WITH EACH CODE HELD
option temp = 100
let code = 32
source $ROOT/benches/set_code.ctl
alter @vtap[dc] = 0.005
op
let const.diff_hot = v(outt) - v(outr)
alter @vtap[dc] = -0.005
op
let const.gain_hot = (const.diff_hot - v(outt) + v(outr))/0.01
alter @vtap[dc] = 0
setplot const
let code = found[0]
source $ROOT/benches/set_code.ctl
op
let const.diff_hot = v(outt) - v(outr)
setplot const
let drift_cold_mv = diff_hot/gain_hot*1e3
let code = found[1]
source $ROOT/benches/set_code.ctl
op
let const.diff_hot = v(outt) - v(outr)
setplot const
let drift_room_mv = diff_hot/gain_hot*1e3
let code_cold = found[0]
let code_room = found[1]
print code_cold code_room drift_cold_mv drift_room_mv

* SHIFT FROM 25 C WITH THE ROOM CODE HELD
* The offset at each temperature less the one at 25 C, each over its own
* gain, is the drift alone, without the half step that the nearest code leaves.
let temps = vector(6)
let temps[0] = 25
let temps[1] = 35
let temps[2] = 45
let temps[3] = 65
let temps[4] = 100
let temps[5] = -20
let offsets = vector(6)
let k = 0
while k < 6
  let temp_now = temps[k]
  option temp = $&temp_now
  let code = 32
  source $ROOT/benches/set_code.ctl
  alter @vtap[dc] = 0.005
  op
  let const.diff_hot = v(outt) - v(outr)
  alter @vtap[dc] = -0.005
  op
  let const.gain_hot = (const.diff_hot - v(outt) + v(outr))/0.01
  alter @vtap[dc] = 0
  setplot const
  let code = found[1]
  source $ROOT/benches/set_code.ctl
  op
  let const.offsets[const.k] = (v(outt) - v(outr))/const.gain_hot*1e3
  setplot const
  let k = k + 1
end
let shift_10k_mv = offsets[1] - offsets[0]
let shift_20k_mv = offsets[2] - offsets[0]
let shift_40k_mv = offsets[3] - offsets[0]
let shift_75k_mv = offsets[4] - offsets[0]
let shift_minus_45k_mv = offsets[5] - offsets[0]
print shift_10k_mv shift_20k_mv shift_40k_mv shift_75k_mv shift_minus_45k_mv
.endc
.end
