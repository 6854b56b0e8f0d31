proberail common-mode rejection at 100 MHz, code 32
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

* INPUTS THROUGH 25 OHM
vtap TAP_S 0 dc 0 ac 0.5
rtap TAP_S TAP 25
vref REF_S 0 dc 0 ac 0.5 180
rref REF_S REF 25

xdut VDD VSS TAP REF OUTT OUTR CLK CAL SWAP CMP_EN D5 D4 D3 D2 D1 D0 DEC proberail
xloadt VDD OUTT VSS pad_load
xloadr VDD OUTR VSS pad_load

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
