proberail input-referred noise from 1 MHz to 2 GHz at code 32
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

* INPUTS
* The 25 ohm sources stand for the ground network and are kept silent. The
* 50 ohm loads are the instrument and make their noise.
vtap TAP_S 0 dc 0 ac 1
rtap TAP_S TAP 25 noisy=0
vref REF_S 0 0
rref REF_S REF 25 noisy=0

xdut VDD VSS TAP REF OUTT OUTR CLK CAL SWAP CMP_EN D5 D4 D3 D2 D1 D0 DEC proberail
xloadt VDD OUTT VSS pad_load
xloadr VDD OUTR VSS pad_load

.control
noise v(outt, outr) vtap dec 40 1meg 2g
* ngspice reports the integrated totals as rms volts, not squared.
setplot noise2
let vin_uv = inoise_total*1e6
let vout_uv = onoise_total*1e6
print vin_uv vout_uv
.endc
.end
