proberail common-mode rejection at 100 MHz, code 32
.include $ROOT/benches/chain_static.spice

* INPUTS THROUGH 25 OHM
vtap TAP_S 0 dc 0 ac 0.5
rtap TAP_S TAP 25
vref REF_S 0 dc 0 ac 0.5 180
rref REF_S REF 25

.control
* DIFFERENTIAL DRIVE
ac lin 1 100meg 100meg
let adm = mag(v(outt) - v(outr))
setplot const
let adm = ac1.adm

* COMMON DRIVE
alter @vtap[acmag] = 1
alter @vref[acmag] = 1
alter @vref[acphase] = 0
ac lin 1 100meg 100meg
let acm = mag(v(outt) - v(outr))
let cmrr_db = 20*log10(const.adm/acm)
print cmrr_db
.endc
.end
