proberail with a 50 ohm probe left on each pad in mux mode, codes 0, 32 and 63
.include $ROOT/benches/chain_static.spice

* PROBE LEFT ON THE PADS
* The integrator's wrong state: mux mode, with the termination switched in,
* and a probe still on each pad, so each output sees about 25 ohm.
rprobe_t OUTT VSS 50
rprobe_r OUTR VSS 50

* TAP DRIVEN THROUGH 25 OHM, REF HELD
vtap TAP_S 0 dc 0 ac 1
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
  let idd_ma = -i(vsup)*1e3
  let probe_ma = v(outt)/50*1e3
  print idd_ma probe_ma
  ac lin 1 10meg 10meg
  let gain_db = db(v(outt) - v(outr))
  print gain_db
  setplot const
end
.endc
.end
