v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -160 0 0 {name=p3 lab=IN}
C {opin.sym} -200 -140 0 0 {name=p4 lab=OUT}
T {follower into 50 ohm: sets ~150 mV and 3 mA, 21 um2 for matching} 0 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MB l=0.13u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=IN}
C {lab_pin.sym} 20 -230 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=OUT}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 -200 0 0 {name=Cwire_out model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 200 -230 0 0 {name=l5 lab=OUT}
C {lab_pin.sym} 200 -170 0 0 {name=l6 lab=VSS}
