proberail input compression with a 100 MHz tone on TAP
.include $ROOT/spice/proberail.spice
.include $ROOT/benches/pad_load.spice

* SUPPLY AND CONTROLS
vsup VDD 0 {vdd}
vgnd VSS 0 0
vclk CLK VSS 0
vcal CAL VSS 0
vswap SWAP VSS 0
vcmp CMP_EN VSS 0
vd5 D5 VSS {vdd}
vd4 D4 VSS 0
vd3 D3 VSS 0
vd2 D2 VSS 0
vd1 D1 VSS 0
vd0 D0 VSS 0

* TONE ON TAP THROUGH 25 OHM
vtap TAP_S 0 sin(0 0.01 100meg)
rtap TAP_S TAP 25
vref REF_S 0 0
rref REF_S REF 25

xdut VDD VSS TAP REF OUTT OUTR CLK CAL SWAP CMP_EN D5 D4 D3 D2 D1 D0 DEC proberail
xloadt VDD OUTT VSS pad_load
xloadr VDD OUTR VSS pad_load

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
let k = 0
while k < 8
  let tone = amplitude[k]
  alter @vtap[sin] = [ 0 $&tone 100meg ]
  tran 10p 40n
  let vd = v(outt) - v(outr)
  let in_phase = vd*sin(2*pi*1e8*time)
  let quadrature = vd*cos(2*pi*1e8*time)
  meas tran sum_i integ in_phase from=20n to=40n
  meas tran sum_q integ quadrature from=20n to=40n
  let const.gain[const.k] = 1e8*sqrt(sum_i^2 + sum_q^2)/const.tone
  if const.k = 1
    meas tran min_t min v(outt) from=20n to=40n
    meas tran min_r min v(outr) from=20n to=40n
    let const.out_min_t = min_t
    let const.out_min_r = min_r
  end
  let const.k = const.k + 1
end
setplot const

* 1 DB POINT BY LINEAR INTERPOLATION
let compression = 20*log10(gain/gain[0])
let p1db_mv = 0
let found = 0
let k = 1
while k < 8
  if found = 0
    if compression[k] < -1
      let slope = (amplitude[k] - amplitude[k-1])/(compression[k] - compression[k-1])
      let p1db_mv = 1e3*(amplitude[k-1] + slope*(-1 - compression[k-1]))
      let found = 1
    end
  end
  let k = k + 1
end
print compression
let out_min_mv = out_min_t*1e3
print out_min_mv
let out_min_mv = out_min_r*1e3
print out_min_mv
if found = 1
  print p1db_mv
else
  echo no 1 dB point up to 800 mV
end
.endc
.end
