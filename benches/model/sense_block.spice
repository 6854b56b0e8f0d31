* sense pair with its input switches, bias, trim DAC and both output buffers, cut from the top level
.include $ROOT/benches/pad_load.spice

* SUPPLY
vsup VDD 0 {vdd}
vgnd VSS 0 0

* CONTROLS AT CODE 32, CALIBRATION OFF
* Switch gates are driven through kit cells of the top level's kinds, because
* a gate held by an ideal source reads about 3% more bandwidth. The centre
* unit is held on VSS, and the termination follows the mode.
vcal CAL VSS 0
vswap CROSSED_EN VSS 0
vmux MUX VSS {mux*vdd}
vd5 D5 VSS {vdd}
vd4 D4 VSS 0
vd3 D3 VSS 0
vd2 D2 VSS 0
vd1 D1 VSS 0
vd0 D0 VSS 0

* DRIVERS
xbd5 D5_BUF D5 VDD VSS sg13g2_buf_1
xid5 D5_N D5 VDD VSS sg13g2_inv_1
xbd4 D4_BUF D4 VDD VSS sg13g2_buf_1
xid4 D4_N D4 VDD VSS sg13g2_inv_1
xbd3 D3_BUF D3 VDD VSS sg13g2_buf_1
xid3 D3_N D3 VDD VSS sg13g2_inv_1
xbd2 D2_BUF D2 VDD VSS sg13g2_buf_1
xid2 D2_N D2 VDD VSS sg13g2_inv_1
xbd1 D1_BUF D1 VDD VSS sg13g2_buf_1
xid1 D1_N D1 VDD VSS sg13g2_inv_1
xbd0 D0_BUF D0 VDD VSS sg13g2_buf_1
xid0 D0_N D0 VDD VSS sg13g2_inv_1
xbcal CAL_BUF CAL VDD VSS sg13g2_buf_1
xical CAL_N CAL VDD VSS sg13g2_inv_1
xbref REF_SHUNT VSS VDD VSS sg13g2_buf_1
xiref REF_ON VSS VDD VSS sg13g2_inv_1
xishift SHIFT_N CROSSED_EN VDD VSS sg13g2_inv_1
xbterm MUX_BUF MUX VDD VSS sg13g2_buf_2

* BLOCKS
xbias VDD VSS VBP NB self_bias
xstart VDD VSS VBP NB startup
xin VDD VSS TAP REF G1 G2 CAL_BUF CAL_N REF_ON REF_SHUNT input_switches
xpair VDD VSS G1 G2 VBP S1 S2 sense_pair
xdac VDD VSS VBP D5_BUF D4_BUF D3_BUF D2_BUF D1_BUF D0_BUF D5_N D4_N D3_N D2_N D1_N D0_N SHIFT_N CROSSED_EN S1 S2 trim_dac
xbuft VDD VSS S1 OUTT_PIN MUX_BUF out_buffer
xbufr VDD VSS S2 OUTR_PIN MUX_BUF out_buffer

* PAD LOADS
xloadt VDD OUTT VSS pad_load
xloadr VDD OUTR VSS pad_load
