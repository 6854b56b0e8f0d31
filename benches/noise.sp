proberail input-referred noise from 1 MHz to 2 GHz at code 32
.include $ROOT/benches/chain_static.spice

* INPUTS
* The 25 ohm sources stand for the ground network and are kept silent. The
* 50 ohm loads are the instrument and make their noise.
vtap TAP_S 0 dc 0 ac 1
rtap TAP_S TAP 25 noisy=0
vref REF_S 0 0
rref REF_S REF 25 noisy=0

.control
noise v(outt, outr) vtap dec 40 1meg 2g
setplot noise1
wrdata input_noise.dat inoise_spectrum
* ngspice reports the integrated totals as rms volts, not squared.
setplot noise2
let vin_uv = inoise_total*1e6
let vout_uv = onoise_total*1e6
print vin_uv vout_uv
.endc
.end
