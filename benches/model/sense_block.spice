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
vswap SWAP_B VSS 0
vmux MUX VSS {mux*vdd}
vd5 D5 VSS {vdd}
vd4 D4 VSS 0
vd3 D3 VSS 0
vd2 D2 VSS 0
vd1 D1 VSS 0
vd0 D0 VSS 0

* DRIVERS
xbd5 D5_B D5 VDD VSS sg13g2_buf_1
xid5 DB5 D5 VDD VSS sg13g2_inv_1
xbd4 D4_B D4 VDD VSS sg13g2_buf_1
xid4 DB4 D4 VDD VSS sg13g2_inv_1
xbd3 D3_B D3 VDD VSS sg13g2_buf_1
xid3 DB3 D3 VDD VSS sg13g2_inv_1
xbd2 D2_B D2 VDD VSS sg13g2_buf_1
xid2 DB2 D2 VDD VSS sg13g2_inv_1
xbd1 D1_B D1 VDD VSS sg13g2_buf_1
xid1 DB1 D1 VDD VSS sg13g2_inv_1
xbd0 D0_B D0 VDD VSS sg13g2_buf_1
xid0 DB0 D0 VDD VSS sg13g2_inv_1
xbcal CAL_B1 CAL VDD VSS sg13g2_buf_1
xical CALB_B1 CAL VDD VSS sg13g2_inv_1
xbref REFSH_B1 VSS VDD VSS sg13g2_buf_1
xiref REFON_B1 VSS VDD VSS sg13g2_inv_1
xishift SHIFT_B SWAP_B VDD VSS sg13g2_inv_1
xbterm TERM MUX VDD VSS sg13g2_buf_2

* BLOCKS
xbias VDD VSS VBP NB self_bias
xstart VDD VSS VBP NB startup
xin VDD VSS TAP REF G1 G2 CAL_B1 CALB_B1 REFON_B1 REFSH_B1 input_switches
xpair VDD VSS G1 G2 VBP S1 S2 sense_pair
xdac VDD VSS VBP D5_B D4_B D3_B D2_B D1_B D0_B DB5 DB4 DB3 DB2 DB1 DB0 SHIFT_B SWAP_B S1 S2 trim_dac
xbuft VDD VSS S1 OUTT_B TERM out_buffer
xbufr VDD VSS S2 OUTR_B TERM out_buffer

* PAD LOADS
xloadt VDD OUTT VSS pad_load
xloadr VDD OUTR VSS pad_load
