proberail output levels at codes 0, 32 and 63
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

foreach code 0 32 63
  let bits = $code
  let b5 = supply*(floor(bits/32) - 2*floor(bits/64))
  let b4 = supply*(floor(bits/16) - 2*floor(bits/32))
  let b3 = supply*(floor(bits/8) - 2*floor(bits/16))
  let b2 = supply*(floor(bits/4) - 2*floor(bits/8))
  let b1 = supply*(floor(bits/2) - 2*floor(bits/4))
  let b0 = supply*(bits - 2*floor(bits/2))
  alter @vd5[dc] = b5
  alter @vd4[dc] = b4
  alter @vd3[dc] = b3
  alter @vd2[dc] = b2
  alter @vd1[dc] = b1
  alter @vd0[dc] = b0
  op
  echo code $code
  let level_mv = v(outt)*1e3
  print level_mv
  let level_mv = v(outr)*1e3
  print level_mv
  setplot const
end
.endc
.end
