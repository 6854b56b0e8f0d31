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

foreach trim_code 0 32 63
  let code = $trim_code
  source $ROOT/benches/set_code.ctl
  op
  echo code $trim_code
  let level_mv = v(outt)*1e3
  print level_mv
  let level_mv = v(outr)*1e3
  print level_mv
  setplot const
end
.endc
.end
