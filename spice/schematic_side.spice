* wires inside the leaf cells, for runs on their schematics
* Attached to the chain as the benches place it (xdut).
xleaf_wires VSS VDD xdut.xana.G1 xdut.xana.G2 xdut.S1 xdut.S2 xdut.OUTT_PIN xdut.OUTR_PIN xdut.xana.CMP_DEC
+ xdut.xana.xcmp.XP xdut.xana.xcmp.XN xdut.xana.xcmp.TAIL xdut.xana.xcmp.OUTP xdut.xana.xcmp.OUTN
+ xdut.xana.xcmp.EVAL_N_BUF leaf_wires
