proberail input switches, on-resistance of the tap and reference paths
* SUPPLY AND CONTROLS
* The switches sit in operation: the tap halves and the reference copy on, both shunts
* and the calibration short off.
vsup VDD 0 {vdd}
vgnd VSS 0 0
vcal CAL 0 0
vcaln CAL_N 0 {vdd}
vrefon REF_ON 0 {vdd}
vrefsh REF_SHUNT 0 0

* INPUTS THROUGH 25 OHM
vtap TAP_SOURCE 0 0
rtap TAP_SOURCE TAP 25
vref REF_SOURCE 0 0
rref REF_SOURCE REF 25

* TEST CURRENTS INTO THE GATES
itest1 0 G1 dc 0 ac 1
itest2 0 G2 dc 0 ac 0

xdut VDD VSS TAP REF G1 G2 CAL CAL_N REF_ON REF_SHUNT input_switches

.control
* on-resistance at 1 kHz, each path driven alone, with both inputs at 0 V
alter itest1 acmag = 1
alter itest2 acmag = 0
ac lin 1 1k 1k
let ron_ohm = real(v(g1) - v(tap))
print ron_ohm
alter itest1 acmag = 0
alter itest2 acmag = 1
ac lin 1 1k 1k
let ron_ohm = real(v(g2) - v(ref))
print ron_ohm

* capacitance at each gate at 1 GHz, read from the admittance
alter itest1 acmag = 1
alter itest2 acmag = 0
ac lin 1 1g 1g
let c_g1_ff = imag(1 / v(g1)) / (2 * pi * 1e9) * 1e15
print c_g1_ff
alter itest1 acmag = 0
alter itest2 acmag = 1
ac lin 1 1g 1g
let c_g2_ff = imag(1 / v(g2)) / (2 * pi * 1e9) * 1e15
print c_g2_ff

* the same resistance at the ends of the input range, reported
foreach level -0.12 0.12
  alter vtap dc = $level
  alter vref dc = $level
  alter itest1 acmag = 1
  alter itest2 acmag = 0
  ac lin 1 1k 1k
  let range_ohm = real(v(g1) - v(tap))
  print range_ohm
  alter itest1 acmag = 0
  alter itest2 acmag = 1
  ac lin 1 1k 1k
  let range_ohm = real(v(g2) - v(ref))
  print range_ohm
end
.endc
.end
