proberail gate shift with CAL held high, TAP low, a tone on TAP, and both
.include $ROOT/benches/chain_static.spice

* TAP THROUGH 25 OHM, REF HELD
vtap TAP_S 0 dc 0 sin(0 0 1g)
rtap TAP_S TAP 25
vref REF_S 0 0
rref REF_S REF 25

.control
op
let supply = v(vdd)
setplot const
let supply = op1.supply
alter @vcal[dc] = supply

* CASES
* Offset and peak of TAP for the tap held at -0.3 V, a 250 mV 1 GHz tone,
* and both. The gates settle within tens of ns; the average then spans 300
* whole periods of the tone.
let case_offset = 0*vector(3)
let case_peak = 0*vector(3)
let case_offset[0] = -0.3
let case_peak[1] = 0.25
let case_offset[2] = -0.3
let case_peak[2] = 0.25

save v(xdut.xana.g1) v(xdut.xana.g2) v(tap)
foreach index 0 1 2
  let offset = const.case_offset[$index]
  let peak = const.case_peak[$index]
  alter @vtap[sin] = [ $&offset $&peak 1e9 ]
  * Steps of at most 50 ps, 20 a period, where the tone is on; with TAP held
  * at a level the simulator chooses its own steps (CI budget note).
  if peak > 0
    tran 50p 400n 0 50p
  else
    tran 1n 400n
  end
  let gate_diff = v(xdut.xana.g1) - v(xdut.xana.g2)
  meas tran gate_shift avg gate_diff from=100n to=400n
  meas tran gate_mean avg v(xdut.xana.g1) from=100n to=400n
  meas tran tap_low min v(tap) from=100n to=400n
  meas tran tap_high max v(tap) from=100n to=400n
  let gate_shift_mv = gate_shift*1e3
  let gate_mean_mv = gate_mean*1e3
  let tap_low_mv = tap_low*1e3
  let tap_high_mv = tap_high*1e3
  echo case $index, TAP offset $&offset V, tone $&peak V
  print tap_low_mv tap_high_mv gate_mean_mv gate_shift_mv
  setplot const
end
.endc
.end
