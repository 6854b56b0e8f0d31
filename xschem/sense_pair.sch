v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -160 0 0 {name=p3 lab=G1}
C {ipin.sym} -200 -140 0 0 {name=p4 lab=G2}
C {ipin.sym} -200 -120 0 0 {name=p5 lab=VBP}
C {opin.sym} -200 -100 0 0 {name=p6 lab=S1}
C {opin.sym} -200 -80 0 0 {name=p7 lab=S2}
T {sources: ~1.3 mA each; L=0.35u keeps the level steady with VDD, and the narrower units put less drain on S1} 0 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=M3 l=0.35u w=233.75u ng=25 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -400 0 0 {name=l1 lab=VBP}
C {lab_pin.sym} 20 -430 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -370 0 0 {name=l3 lab=S1}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=M4 l=0.35u w=233.75u ng=25 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -400 0 0 {name=l5 lab=VBP}
C {lab_pin.sym} 320 -430 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 320 -370 0 0 {name=l7 lab=S2}
C {lab_pin.sym} 320 -400 0 0 {name=l8 lab=VDD}
T {followers: body on source for unity gain; L=0.16u cuts the length draw of the offset, W/L of 0.13u kept for gm} 0 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M1 l=0.16u w=49.2u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l9 lab=G1}
C {lab_pin.sym} 20 -230 0 0 {name=l10 lab=S1}
C {lab_pin.sym} 20 -170 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 20 -200 0 0 {name=l12 lab=S1}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=M2 l=0.16u w=49.2u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -200 0 0 {name=l13 lab=G2}
C {lab_pin.sym} 320 -230 0 0 {name=l14 lab=S2}
C {lab_pin.sym} 320 -170 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 320 -200 0 0 {name=l16 lab=S2}
