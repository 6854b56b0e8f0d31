v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {current sources: about 1.3 mA each. L=0.35u keeps the level steady with VDD,
and the narrower units put less drain junction on S1} 20 -560 0 0 0.2 0.2 {}
T {followers: body on source for unity gain. L=0.16u cuts the length
draw of the offset, W/L of 0.13u kept for gm} 20 -190 0 0 0.2 0.2 {}
C {iopin.sym} 40 -480 0 1 {name=p1 lab=VDD}
C {iopin.sym} 40 -120 0 1 {name=p2 lab=VSS}
C {ipin.sym} 40 -240 0 0 {name=p3 lab=G1}
C {ipin.sym} 340 -240 0 0 {name=p4 lab=G2}
C {ipin.sym} 40 -400 0 0 {name=p5 lab=VBP}
C {opin.sym} 320 -300 0 0 {name=p6 lab=S1}
C {opin.sym} 620 -300 0 0 {name=p7 lab=S2}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -400 0 0 {name=M3 l=0.35u w=233.75u ng=25 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -400 0 0 {name=M4 l=0.35u w=233.75u ng=25 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -240 0 0 {name=M1 l=0.16u w=49.2u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -240 0 0 {name=M2 l=0.16u w=49.2u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -400 0 0 {name=l1 lab=VBP}
N 40 -480 240 -480 {lab=VDD}
N 240 -480 270 -480 {lab=VDD}
N 270 -480 540 -480 {lab=VDD}
N 540 -480 570 -480 {lab=VDD}
N 240 -430 240 -480 {lab=VDD}
N 240 -400 270 -400 {lab=VDD}
N 270 -400 270 -480 {lab=VDD}
N 540 -430 540 -480 {lab=VDD}
N 540 -400 570 -400 {lab=VDD}
N 570 -400 570 -480 {lab=VDD}
N 40 -400 200 -400 {lab=VBP}
N 240 -370 240 -300 {lab=S1}
N 240 -300 240 -285 {lab=S1}
N 240 -285 240 -270 {lab=S1}
N 240 -240 270 -240 {lab=S1}
N 270 -240 270 -285 {lab=S1}
N 270 -285 240 -285 {lab=S1}
N 240 -300 320 -300 {lab=S1}
N 40 -240 200 -240 {lab=G1}
N 540 -370 540 -300 {lab=S2}
N 540 -300 540 -285 {lab=S2}
N 540 -285 540 -270 {lab=S2}
N 540 -240 570 -240 {lab=S2}
N 570 -240 570 -285 {lab=S2}
N 570 -285 540 -285 {lab=S2}
N 540 -300 620 -300 {lab=S2}
N 340 -240 500 -240 {lab=G2}
N 240 -210 240 -120 {lab=VSS}
N 540 -210 540 -120 {lab=VSS}
N 40 -120 240 -120 {lab=VSS}
N 240 -120 540 -120 {lab=VSS}
