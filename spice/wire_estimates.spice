* wire estimates of the top level and the leaf cells

* WIRES BETWEEN BLOCKS
* No drawn block holds these, so every run carries them.
.subckt block_wires VSS CAL_BUF CAL_N REF_SHUNT REF_ON CMP_EVAL_N CMPP CMPN VBP MUX_BUF S1 S2
xcwire_cal CAL_BUF VSS cparasitic C=15f
xcwire_calb CAL_N VSS cparasitic C=15f
xcwire_refsh REF_SHUNT VSS cparasitic C=15f
xcwire_refon REF_ON VSS cparasitic C=15f
xcwire_clk CMP_EVAL_N VSS cparasitic C=10f
xcwire_cmpp CMPP VSS cparasitic C=10f
xcwire_cmpn CMPN VSS cparasitic C=10f
xcwire_vbp VBP VSS cparasitic C=50f
xcwire_term MUX_BUF VSS cparasitic C=15f
xcwire_s1 S1 VSS cparasitic C=10f
xcwire_s2 S2 VSS cparasitic C=10f
.ends block_wires

* WIRES INSIDE THE LEAF CELLS
* A drawn leaf's extraction holds its own wiring, so these are carried only
* where the leaves run from their schematics (spice/schematic_side.spice).
* Each net's wiring in the extraction of its drawn block is split in two:
* the part to VSS, which lies over the substrate, goes to VSS, and the part
* to VDD and to the block's other nets goes to VDD.
.subckt leaf_wires VSS VDD G1 G2 S1 S2 OUTT OUTR DEC XP XN TAIL OUTP OUTN EVAL_N_BUF

* input_switches, the gate lines
xcwire_g1 G1 VSS cparasitic C=1.07f
xcwire_g1_rest G1 VDD cparasitic C=8.1f
xcwire_g2 G2 VSS cparasitic C=0.89f
xcwire_g2_rest G2 VDD cparasitic C=8.27f

* out_buffer, its gate and its output
xcwire_int S1 VSS cparasitic C=3.8f
xcwire_int_rest S1 VDD cparasitic C=6.3f
xcwire_inr S2 VSS cparasitic C=3.8f
xcwire_inr_rest S2 VDD cparasitic C=6.3f
xcwire_outt OUTT VSS cparasitic C=10.5f
xcwire_outt_rest OUTT VDD cparasitic C=54.4f
xcwire_outr OUTR VSS cparasitic C=10.5f
xcwire_outr_rest OUTR VDD cparasitic C=54.4f

* comparator
xcwire_dec DEC VSS cparasitic C=0.61f
xcwire_dec_rest DEC VDD cparasitic C=0.7f
xcwire_xp XP VSS cparasitic C=1.19f
xcwire_xp_rest XP VDD cparasitic C=45.9f
xcwire_xn XN VSS cparasitic C=1.56f
xcwire_xn_rest XN VDD cparasitic C=45.6f
xcwire_tail TAIL VSS cparasitic C=0.05f
xcwire_tail_rest TAIL VDD cparasitic C=47.1f
xcwire_outp OUTP VSS cparasitic C=5.72f
xcwire_outp_rest OUTP VDD cparasitic C=18.3f
xcwire_outn OUTN VSS cparasitic C=5.98f
xcwire_outn_rest OUTN VDD cparasitic C=17.75f
xcwire_clk EVAL_N_BUF VSS cparasitic C=6.3f
xcwire_clk_rest EVAL_N_BUF VDD cparasitic C=8.07f
.ends leaf_wires
