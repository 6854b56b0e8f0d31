proberail input-referred noise shares from 1 MHz to 2 GHz at code 32
* The noise bench's run with one point a summary, so that ngspice keeps each
* device's integrated input-referred noise. The names are those of the
* schematic netlists; every share is rms in uV over the same band.
.include $ROOT/benches/chain_static.spice

* INPUTS, as in the noise bench
vtap TAP_S 0 dc 0 ac 1
rtap TAP_S TAP 25 noisy=0
vref REF_S 0 0
rref REF_S REF 25 noisy=0

.control
noise v(outt, outr) vtap dec 40 1meg 2g 1
setplot noise2
* A device's total carries a trailing space in its name, hence the quotes.
let share_m1_uv = "inoise_total_n.xdut.xana.xpair.xm1.nsg13_lv_pmos "*1e6
let share_m2_uv = "inoise_total_n.xdut.xana.xpair.xm2.nsg13_lv_pmos "*1e6
let share_m3_uv = "inoise_total_n.xdut.xana.xpair.xm3.nsg13_lv_pmos "*1e6
let share_m4_uv = "inoise_total_n.xdut.xana.xpair.xm4.nsg13_lv_pmos "*1e6
let share_buffers_uv = 1e6*sqrt("inoise_total_n.xdut.xana.xbuft.xmb.nsg13_lv_nmos "^2 + "inoise_total_n.xdut.xana.xbufr.xmb.nsg13_lv_nmos "^2)
let share_input_switches_uv = 1e6*sqrt("inoise_total_n.xdut.xana.xin.xmst1.nsg13_lv_nmos "^2 + "inoise_total_n.xdut.xana.xin.xmst2.nsg13_lv_nmos "^2 + "inoise_total_n.xdut.xana.xin.xmsh.nsg13_lv_nmos "^2 + "inoise_total_n.xdut.xana.xin.xmsr1.nsg13_lv_nmos "^2 + "inoise_total_n.xdut.xana.xin.xmsr2.nsg13_lv_nmos "^2 + "inoise_total_n.xdut.xana.xin.xmsrh.nsg13_lv_nmos "^2 + "inoise_total_n.xdut.xana.xin.xmsc.nsg13_lv_nmos "^2)
let dac_u = "inoise_total_n.xdut.xana.xdac.xmu0.nsg13_lv_pmos "^2 + "inoise_total_n.xdut.xana.xdac.xmu1.nsg13_lv_pmos "^2 + "inoise_total_n.xdut.xana.xdac.xmu2.nsg13_lv_pmos "^2
let dac_u = dac_u + "inoise_total_n.xdut.xana.xdac.xmu3.nsg13_lv_pmos "^2 + "inoise_total_n.xdut.xana.xdac.xmu4.nsg13_lv_pmos "^2 + "inoise_total_n.xdut.xana.xdac.xmu5.nsg13_lv_pmos "^2
let dac_u = dac_u + "inoise_total_n.xdut.xana.xdac.xmuc.nsg13_lv_pmos "^2
let share_dac_units_uv = 1e6*sqrt(dac_u)
let dac_s = "inoise_total_n.xdut.xana.xdac.xma0.nsg13_lv_pmos "^2 + "inoise_total_n.xdut.xana.xdac.xma1.nsg13_lv_pmos "^2 + "inoise_total_n.xdut.xana.xdac.xma2.nsg13_lv_pmos "^2
let dac_s = dac_s + "inoise_total_n.xdut.xana.xdac.xma3.nsg13_lv_pmos "^2 + "inoise_total_n.xdut.xana.xdac.xma4.nsg13_lv_pmos "^2 + "inoise_total_n.xdut.xana.xdac.xma5.nsg13_lv_pmos "^2
let dac_s = dac_s + "inoise_total_n.xdut.xana.xdac.xmk0.nsg13_lv_pmos "^2 + "inoise_total_n.xdut.xana.xdac.xmk1.nsg13_lv_pmos "^2 + "inoise_total_n.xdut.xana.xdac.xmk2.nsg13_lv_pmos "^2
let dac_s = dac_s + "inoise_total_n.xdut.xana.xdac.xmk3.nsg13_lv_pmos "^2 + "inoise_total_n.xdut.xana.xdac.xmk4.nsg13_lv_pmos "^2 + "inoise_total_n.xdut.xana.xdac.xmk5.nsg13_lv_pmos "^2
let dac_s = dac_s + "inoise_total_n.xdut.xana.xdac.xmac.nsg13_lv_pmos "^2 + "inoise_total_n.xdut.xana.xdac.xmkc.nsg13_lv_pmos "^2
let share_dac_switches_uv = 1e6*sqrt(dac_s)
let bias = "inoise_total_n.xdut.xana.xbias.xm5.nsg13_lv_pmos "^2 + "inoise_total_n.xdut.xana.xbias.xm6.nsg13_lv_pmos "^2 + "inoise_total_n.xdut.xana.xbias.xm7.nsg13_lv_nmos "^2
let bias = bias + "inoise_total_n.xdut.xana.xbias.xm8.nsg13_lv_nmos "^2 + "inoise_total_n.xdut.xana.xbias.xr1.nr1 "^2
let share_bias_uv = 1e6*sqrt(bias)
let listed = share_m1_uv^2 + share_m2_uv^2 + share_m3_uv^2 + share_m4_uv^2 + share_buffers_uv^2
let listed = listed + share_input_switches_uv^2 + share_dac_units_uv^2 + share_dac_switches_uv^2 + share_bias_uv^2
let vin_uv = inoise_total*1e6
* what the listed devices leave over: pad loads, logic and the rest
let share_rest_uv = sqrt(vin_uv^2 - listed)
print vin_uv share_m1_uv share_m2_uv share_m3_uv share_m4_uv share_buffers_uv share_input_switches_uv
print share_dac_units_uv share_dac_switches_uv share_bias_uv share_rest_uv
.endc
.end
