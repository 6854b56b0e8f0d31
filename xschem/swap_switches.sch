v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -240 -330 0 0 {name=p1 lab=VSS}
C {ipin.sym} -160 -120 0 0 {name=p2 lab=OUTT}
C {ipin.sym} -160 120 0 0 {name=p3 lab=OUTR}
C {ipin.sym} -240 -270 0 0 {name=p4 lab=CROSSED_EN}
C {ipin.sym} -240 -300 0 0 {name=p5 lab=STRAIGHT_EN}
C {opin.sym} 260 -120 0 0 {name=p6 lab=INP}
C {opin.sym} 260 120 0 0 {name=p7 lab=INN}
T {four equal switches of 20u, wide so that the comparator} -100 -330 0 0 0.25 0.25 {}
T {kickback meets a low resistance, the same on both paths} -100 -305 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 3 1 {name=MTP l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
T {MTP 20u/0.13u ng=4} 10 -172 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -220 0 0 {name=l1 lab=STRAIGHT_EN}
N 0 -180 0 -145 {}
C {lab_pin.sym} 0 -145 0 1 {name=l2 lab=VSS}
N -100 -180 -30 -180 {}
N 30 -180 140 -180 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -80 3 1 {name=MTN l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
T {MTN 20u/0.13u ng=4} 10 -52 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -100 0 0 {name=l3 lab=CROSSED_EN}
N 0 -60 0 -25 {}
C {lab_pin.sym} 0 -25 0 1 {name=l4 lab=VSS}
N -100 -60 -30 -60 {}
N 30 -60 200 -60 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 3 1 {name=MRP l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
T {MRP 20u/0.13u ng=4} 10 68 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 20 0 0 {name=l5 lab=CROSSED_EN}
N 0 60 0 95 {}
C {lab_pin.sym} 0 95 0 1 {name=l6 lab=VSS}
N -100 60 -30 60 {}
N 30 60 140 60 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 3 1 {name=MRN l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
T {MRN 20u/0.13u ng=4} 10 188 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 140 0 0 {name=l7 lab=STRAIGHT_EN}
N 0 180 0 215 {}
C {lab_pin.sym} 0 215 0 1 {name=l8 lab=VSS}
N -100 180 -30 180 {}
N 30 180 200 180 {}
N -160 -120 -100 -120 {}
N -100 -180 -100 -120 {}
N -100 -120 -100 -60 {}
N -160 120 -100 120 {}
N -100 60 -100 120 {}
N -100 120 -100 180 {}
N 140 -180 140 -120 {}
N 140 -120 140 60 {}
N 140 -120 260 -120 {}
N 200 -60 200 120 {}
N 200 120 200 180 {}
N 200 120 260 120 {}
