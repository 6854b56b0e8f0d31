proberail small-signal gain and bandwidth with TAP driven alone, codes 0, 32 and 63
.include $ROOT/benches/chain_static.spice

* TAP DRIVEN THROUGH 25 OHM, REF HELD
* In use only the tap moves, and each DAC unit switched onto S1 adds its
* drain node there, so the row is judged at both ends of the code range.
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
  ac dec 40 1meg 50g
  let gain = db(v(outt) - v(outr))
  meas ac gain_db find gain at=10meg
  meas ac gain_peak max gain
  let peaking_db = gain_peak - gain_db
  let gain_3db = gain_db - 3
  meas ac f3db when gain=$&gain_3db fall=last
  let f3db_ghz = f3db/1e9
  echo code $trim_code
  print gain_db f3db_ghz peaking_db
  set data_file = gain_code{$trim_code}.dat
  wrdata $data_file gain
  setplot const
end
.endc
.end
