v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VSS}
C {ipin.sym} -200 -180 0 0 {name=p2 lab=OUTT}
C {ipin.sym} -200 -160 0 0 {name=p3 lab=OUTR}
C {ipin.sym} -200 -140 0 0 {name=p4 lab=SWAP}
C {ipin.sym} -200 -120 0 0 {name=p5 lab=SWAPB}
C {opin.sym} -200 -100 0 0 {name=p6 lab=INP}
C {opin.sym} -200 -80 0 0 {name=p7 lab=INN}
T {crossbar: wide, so the kickback of the comparator input pair meets a low, well matched resistance} 0 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MTP l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=SWAPB}
C {lab_pin.sym} 20 -230 0 0 {name=l2 lab=OUTT}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=INP}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=MRN l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -200 0 0 {name=l5 lab=SWAPB}
C {lab_pin.sym} 220 -230 0 0 {name=l6 lab=OUTR}
C {lab_pin.sym} 220 -170 0 0 {name=l7 lab=INN}
C {lab_pin.sym} 220 -200 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=MTN l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -200 0 0 {name=l9 lab=SWAP}
C {lab_pin.sym} 420 -230 0 0 {name=l10 lab=OUTT}
C {lab_pin.sym} 420 -170 0 0 {name=l11 lab=INN}
C {lab_pin.sym} 420 -200 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=MRP l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -200 0 0 {name=l13 lab=SWAP}
C {lab_pin.sym} 620 -230 0 0 {name=l14 lab=OUTR}
C {lab_pin.sym} 620 -170 0 0 {name=l15 lab=INP}
C {lab_pin.sym} 620 -200 0 0 {name=l16 lab=VSS}
