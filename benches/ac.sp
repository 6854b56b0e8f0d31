proberail small-signal gain and bandwidth at code 32
.include $ROOT/benches/chain_static.spice

* BALANCED INPUT THROUGH 25 OHM
vtap TAP_S 0 dc 0 ac 0.5
rtap TAP_S TAP 25
vref REF_S 0 dc 0 ac 0.5 180
rref REF_S REF 25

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
