* proberail top level
.include $ROOT/spice/wire_estimates.spice

* ANALOG BLOCK
* Devices and kit cells only, so it can stand as the reference of LVS.
* OUTT and OUTR are the followers' outputs, SENSE_T and SENSE_R the
* crossbar's inputs, which are wired to the pads so the comparator reads
* the level that the probe reads. S1 and S2 are brought out for the
* n-well estimates.
.subckt proberail_analog VDD VSS TAP REF OUTT OUTR SENSE_T SENSE_R CLK CAL SWAP CMP_EN MUX D5 D4 D3 D2 D1 D0 DEC S1 S2

* BIAS
xbias VDD VSS VBP NB self_bias
xstart VDD VSS VBP NB startup

* SENSING CHAIN
xin VDD VSS TAP REF G1 G2 CAL_BUF CAL_N REF_ON REF_SHUNT input_switches
xpair VDD VSS G1 G2 VBP S1 S2 sense_pair
xdac VDD VSS VBP D5_BUF D4_BUF D3_BUF D2_BUF D1_BUF D0_BUF D5_N D4_N D3_N D2_N D1_N D0_N SHIFT_N CROSSED_EN S1 S2 trim_dac
xbuft VDD VSS S1 OUTT MUX_BUF out_buffer
xbufr VDD VSS S2 OUTR MUX_BUF out_buffer

* COMPARATOR
xswap VSS SENSE_T SENSE_R CROSSED_EN STRAIGHT_EN CMPP CMPN swap_switches
xcmp VDD VSS CMPP CMPN CMP_EVAL_N CMP_DEC comparator

* LOGIC INTERFACE
* True and complement of each control come from one input through two kit
* cells, so both switch gates see real drivers and edges.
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

* The always-on reference copy of the T-switch takes its gates from the same
* kinds of cell as the tap side, on the same supply, so supply ripple and the
* substrate reach G1 and G2 alike. Gates on the rails let the ripple through.
xbref REF_SHUNT VSS VDD VSS sg13g2_buf_1
xiref REF_ON VSS VDD VSS sg13g2_inv_1

* The crossbar connects the comparator only while CMP_EN is high, so after
* calibration the pads carry no comparator input load.
xicmp CMP_EN_N CMP_EN VDD VSS sg13g2_inv_1
xiswap SWAP_N SWAP VDD VSS sg13g2_inv_1
xnswap CROSSED_EN CMP_EN_N SWAP_N VDD VSS sg13g2_nor2_1
xnstraight STRAIGHT_EN CMP_EN_N SWAP VDD VSS sg13g2_nor2_1

* The DAC's centre unit joins S2 only during the swapped search. That moves
* the search's null half a step up, so the rounded mean of the two floor
* searches lands within half a step of the null instead of up to one below.
xishift SHIFT_N CROSSED_EN VDD VSS sg13g2_inv_1

* Evaluate on CLK low only while CMP_EN is high; otherwise the comparator
* rests in reset with its tail off.
xiclk CLK_N CLK VDD VSS sg13g2_inv_1
xgclk CMP_EVAL_N CMP_EN CLK_N VDD VSS sg13g2_nand2_1
xbdec DEC CMP_DEC VDD VSS sg13g2_buf_1

* MUX MODE
* One buffer drives the termination switches of both outputs.
xbterm MUX_BUF MUX VDD VSS sg13g2_buf_2

.ends proberail_analog


* LEVEL ABOVE THE ANALOG BLOCK
* What a device-only netlist cannot hold: the n-well estimates on S1 and S2,
* the output path from each follower to its pad, and the wires between
* blocks until the blocks are placed and wired in one drawing.
.subckt proberail VDD VSS TAP REF OUTT OUTR CLK CAL SWAP CMP_EN MUX D5 D4 D3 D2 D1 D0 DEC
xana VDD VSS TAP REF OUTT_PIN OUTR_PIN OUTT OUTR CLK CAL SWAP CMP_EN MUX D5 D4 D3 D2 D1 D0 DEC S1 S2 proberail_analog

* WIRES BETWEEN BLOCKS
xwires VSS xana.CAL_BUF xana.CAL_N xana.REF_SHUNT xana.REF_ON xana.CMP_EVAL_N xana.CMPP xana.CMPN
+ xana.VBP xana.MUX_BUF S1 S2 block_wires

* N-WELL ESTIMATES
* Magic's extraction gives no n-well capacitance, so the kit's n-well junction
* stands for the two wells of each follower, sized to the drawn ones (each
* 23.51 um2 with 20.23 um of edge), in both the schematic and extracted runs.
xwell_s1 S1 VSS ddnwpsub w=6.495u l=3.62u mf=2
xwell_s2 S2 VSS ddnwpsub w=6.495u l=3.62u mf=2

* OUTPUT PATH ESTIMATES
* Follower source straps, vias and the wire to each pin, which a
* capacitance-only extraction drops: 0.5 ohm in the buffer and 1.5 ohm of
* wire. In pad mode the pad current crosses it and lowers the level at the
* pad; the termination sits on the buffer side, so in mux mode it carries
* no current.
* The path is sized for twice the 7.3 mA that a follower carries with the
* probe left on in mux mode at fs, 1.32 V, 100 C: at least 49 contacts and
* 37 Via1 on the follower's source, and a TopMetal1 route 4 um wide (60 mA).
* At TopMetal1's worst 21 mohm/sq, 26 mohm/sq at 100 C, the 1.5 ohm of wire
* allows about 57 squares, 230 um of that route.
xrpath_t OUTT_PIN OUTT Rparasitic R=2
xrpath_r OUTR_PIN OUTR Rparasitic R=2

.ends proberail
