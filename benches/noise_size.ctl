*ng_script
* Sizes noise_current from .noise of the chain and of the held comparator of
* comparator_noise.spice, and leaves the noise figures in the const plot.

* COMPARATOR INTEGRATION TIME
* From the free comparator's XP/XN mean rising through 20 mV to its outputs'
* mean reaching a tenth of the supply. The held comparator sits at the XP/XN
* mean of mid-integration and at the pads' common mode.
setplot const
let cmp_band = 0
let cmp_int_ns = 0
let noise_out_uv = 0
let cmp_noise_uv = 0
save v(vdd) v(noise_cm) v(xfree_cmp.xp) v(xfree_cmp.xn) v(xfree_cmp.outp) v(xfree_cmp.outn)
tran 20p 10n
let free_x = 0.5*(v(xfree_cmp.xp) + v(xfree_cmp.xn))
let free_out = 0.5*(v(xfree_cmp.outp) + v(xfree_cmp.outn))
let free_out_level = 0.1*v(vdd)[0]
meas tran cmp_vcm find v(noise_cm) at=1n
meas tran cmp_int_start when free_x=0.02 rise=1
meas tran cmp_int_end when free_out=$&free_out_level rise=1
let cmp_int_middle = 0.5*(cmp_int_start + cmp_int_end)
meas tran cmp_hold find free_x at=$&cmp_int_middle
let const.cmp_band = 0.5/(cmp_int_end - cmp_int_start)
let const.cmp_int_ns = (cmp_int_end - cmp_int_start)*1e9
alterparam cmp_noise_hold = $&cmp_hold
alterparam cmp_noise_vcm = $&cmp_vcm
delete all
reset

* NOISE SIZE AT THE OPERATING POINT
* The chain's output noise from 1 MHz to 2 GHz and the comparator's input
* noise over its own band add in quadrature at the pads, where the
* comparator's inputs sit.
op
ac lin 1 10meg 10meg
let z_out_ohm = mag(v(outt) - v(outr))
noise v(outt, outr) inoise dec 20 1meg 2g
let const.noise_out_uv = onoise_total*1e6
noise v(xnoise_cmp.xp, xnoise_cmp.xn) vnoise_inp dec 20 1meg $&const.cmp_band
let const.cmp_noise_uv = inoise_total*1e6
setplot const
let noise_amps = sqrt(noise_out_uv^2 + cmp_noise_uv^2)*1e-6/ac1.z_out_ohm
alterparam noise_current = $&noise_amps
alterparam cmp_noise_fixture = 0
reset
