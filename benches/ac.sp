proberail small-signal gain and bandwidth at code 32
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

* BALANCED INPUT THROUGH 25 OHM
vtap TAP_S 0 dc 0 ac 0.5
rtap TAP_S TAP 25
vref REF_S 0 dc 0 ac 0.5 180
rref REF_S REF 25

xdut VDD VSS TAP REF OUTT OUTR CLK CAL SWAP CMP_EN D5 D4 D3 D2 D1 D0 DEC proberail
xloadt VDD OUTT VSS pad_load
xloadr VDD OUTR VSS pad_load

.control
ac dec 40 1meg 50g
let gain = db(v(outt) - v(outr))
meas ac gain_db find gain at=10meg
meas ac gain_peak max gain
let peaking_db = gain_peak - gain_db
let gain_3db = gain_db - 3
meas ac f3db when gain=$&gain_3db fall=last
let f3db_ghz = f3db/1e9
print gain_db f3db_ghz peaking_db
.endc
.end
