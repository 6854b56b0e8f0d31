* proberail top level
.subckt proberail VDD VSS TAP REF OUTT OUTR CLK CAL SWAP CMP_EN MUX D5 D4 D3 D2 D1 D0 DEC

* BIAS
xbias VDD VSS VBP NB self_bias
xstart VDD VSS VBP NB startup

* SENSING CHAIN
xin VDD VSS TAP REF G1 G2 CAL_B1 CALB_B1 REFON_B1 REFSH_B1 input_switches
xpair VDD VSS G1 G2 VBP S1 S2 sense_pair
xdac VDD VSS VBP D5_B D4_B D3_B D2_B D1_B D0_B DB5 DB4 DB3 DB2 DB1 DB0 SHIFT_B SWAP_B S1 S2 trim_dac
xbuft VDD VSS S1 OUTT_B TERM out_buffer
xbufr VDD VSS S2 OUTR_B TERM out_buffer

* OUTPUT PATH ESTIMATES
* Follower source straps, vias and the wire to each pin, which a
* capacitance-only extraction drops: 0.5 ohm in the buffer and 1.5 ohm of
* wire. In pad mode the pad current crosses it and lowers the level at the
* pin; the termination sits on the buffer side, so in mux mode it carries
* no current.
* The path is sized for twice the 7.3 mA that a follower carries with the
* probe left on in mux mode at fs, 1.32 V, 100 C: at least 49 contacts and
* 37 Via1 on the follower's source, and a TopMetal1 route 4 um wide (60 mA).
* At TopMetal1's worst 21 mohm/sq, 26 mohm/sq at 100 C, the 1.5 ohm of wire
* allows about 57 squares, 230 um of that route.
xrpath_t OUTT_B OUTT Rparasitic R=2
xrpath_r OUTR_B OUTR Rparasitic R=2

* COMPARATOR
xswap VSS OUTT OUTR SWAP_B SWAPB_B CMPP CMPN swap_switches
xcmp VDD VSS CMPP CMPN CMP_CLK DEC_B comparator

* LOGIC INTERFACE
* True and complement of each control come from one input through two kit
* cells, so both switch gates see real drivers and edges.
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

* The always-on reference copy of the T-switch takes its gates from the same
* kinds of cell as the tap side, on the same supply, so supply ripple and the
* substrate reach G1 and G2 alike. Gates on the rails let the ripple through.
xbref REFSH_B1 VSS VDD VSS sg13g2_buf_1
xiref REFON_B1 VSS VDD VSS sg13g2_inv_1

* The crossbar connects the comparator only while CMP_EN is high, so after
* calibration the pads carry no comparator input load.
xicmp CMP_ENB CMP_EN VDD VSS sg13g2_inv_1
xiswap SWAP_N SWAP VDD VSS sg13g2_inv_1
xnswap SWAP_B CMP_ENB SWAP_N VDD VSS sg13g2_nor2_1
xnstraight SWAPB_B CMP_ENB SWAP VDD VSS sg13g2_nor2_1

* The DAC's centre unit joins S2 only during the swapped search. That moves
* the search's null half a step up, so the rounded mean of the two floor
* searches lands within half a step of the null instead of up to one below.
xishift SHIFT_B SWAP_B VDD VSS sg13g2_inv_1

* Evaluate on CLK low only while CMP_EN is high; otherwise the comparator
* rests in reset with its tail off.
xiclk CLK_B CLK VDD VSS sg13g2_inv_1
xgclk CMP_CLK CMP_EN CLK_B VDD VSS sg13g2_nand2_1
xbdec DEC DEC_B VDD VSS sg13g2_buf_1

* MUX MODE
* One buffer drives the termination switches of both outputs.
xbterm TERM MUX VDD VSS sg13g2_buf_2

* WIRE ESTIMATES
* Wires between blocks, which no drawn block holds
xcwire_cal CAL_B1 VSS cparasitic C=15f
xcwire_calb CALB_B1 VSS cparasitic C=15f
xcwire_refsh REFSH_B1 VSS cparasitic C=15f
xcwire_refon REFON_B1 VSS cparasitic C=15f
xcwire_clk CMP_CLK VSS cparasitic C=10f
xcwire_cmpp CMPP VSS cparasitic C=10f
xcwire_cmpn CMPN VSS cparasitic C=10f
xcwire_vbp VBP VSS cparasitic C=50f
xcwire_term TERM VSS cparasitic C=15f
xcwire_s1 S1 VSS cparasitic C=10f
xcwire_s2 S2 VSS cparasitic C=10f

* N-WELL ESTIMATES
* Magic's extraction gives no n-well capacitance, so the kit's n-well junction
* stands for the two wells of each follower, sized to the drawn ones (each
* 23.51 um2 with 20.23 um of edge), in both the schematic and extracted runs.
xwell_s1 S1 VSS ddnwpsub w=6.495u l=3.62u mf=2
xwell_s2 S2 VSS ddnwpsub w=6.495u l=3.62u mf=2

.ends proberail
