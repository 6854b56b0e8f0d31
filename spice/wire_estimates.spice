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
* Each is its net's wiring capacitance to every other net, summed, in the
* extraction of the drawn block.
.subckt leaf_wires VSS G1 G2 S1 S2 OUTT OUTR DEC XP XN TAIL OUTP OUTN EVAL_N_BUF

* input_switches, the gate lines
xcwire_g1 G1 VSS cparasitic C=9.2f
xcwire_g2 G2 VSS cparasitic C=9.2f

* out_buffer, its gate and its output
xcwire_int S1 VSS cparasitic C=10.1f
xcwire_inr S2 VSS cparasitic C=10.1f
xcwire_outt OUTT VSS cparasitic C=64.9f
xcwire_outr OUTR VSS cparasitic C=64.9f

* comparator
xcwire_dec DEC VSS cparasitic C=1.3f
xcwire_xp XP VSS cparasitic C=47.1f
xcwire_xn XN VSS cparasitic C=47.2f
xcwire_tail TAIL VSS cparasitic C=47.1f
xcwire_outp OUTP VSS cparasitic C=24.0f
xcwire_outn OUTN VSS cparasitic C=23.7f
xcwire_clk EVAL_N_BUF VSS cparasitic C=14.4f
.ends leaf_wires
