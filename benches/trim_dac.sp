trim_dac step linearity over all 64 codes

* SUPPLY AND BIAS
vsup VDD 0 {vdd}
vgnd VSS 0 0

* The units sit at a lower VDS than the diode, so 5.2 uA here gives 5.0 uA per unit at tt.
iref VBP 0 5.2u
xref VBP VBP VDD VDD sg13_lv_pmos w=0.7u l=0.5u ng=1 m=1

* OUTPUTS
vs1 S1 0 0.75
vs2 S2 0 0.75

* CODE
* The code is a swept voltage, and each bit and its complement are decoded from it.
* A high D steers the unit into S1.
vcode CODE 0 0
bd5 D5 0 V = {vdd} * (floor(v(code) / 32) - 2 * floor(v(code) / 64))
bd4 D4 0 V = {vdd} * (floor(v(code) / 16) - 2 * floor(v(code) / 32))
bd3 D3 0 V = {vdd} * (floor(v(code) / 8) - 2 * floor(v(code) / 16))
bd2 D2 0 V = {vdd} * (floor(v(code) / 4) - 2 * floor(v(code) / 8))
bd1 D1 0 V = {vdd} * (floor(v(code) / 2) - 2 * floor(v(code) / 4))
bd0 D0 0 V = {vdd} * (floor(v(code)) - 2 * floor(v(code) / 2))
bd5n D5_N 0 V = {vdd} - v(d5)
bd4n D4_N 0 V = {vdd} - v(d4)
bd3n D3_N 0 V = {vdd} - v(d3)
bd2n D2_N 0 V = {vdd} - v(d2)
bd1n D1_N 0 V = {vdd} - v(d1)
bd0n D0_N 0 V = {vdd} - v(d0)

* centre unit into S2
vshift_n SHIFT_N 0 0
vshift SHIFT 0 {vdd}

xdut VDD VSS VBP D5 D4 D3 D2 D1 D0 D5_N D4_N D3_N D2_N D1_N D0_N SHIFT_N SHIFT S1 S2 trim_dac

.control
dc vcode 0 63 1
let out = i(vs1) - i(vs2)
let step = out[1,63] - out[0,62]
let mean_step = (out[63] - out[0]) / 63
let dnl = step / mean_step - 1
let lsb_ua = (i(vs1)[63] - i(vs1)[0]) / 63 * 1e6
let full_scale_ua = i(vs1)[63] * 1e6
let vbp_mv = v(vbp)[0] * 1e3
print lsb_ua full_scale_ua vbp_mv

* both ends of the spread, so the row judges each
let dnl_lsb = vecmax(dnl)
print dnl_lsb
let dnl_lsb = vecmin(dnl)
print dnl_lsb
.endc
.end
