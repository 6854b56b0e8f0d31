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
C {ipin.sym} -200 -120 0 0 {name=p5 lab=TERM}
T {follower into 50 ohm: ~150 mV and 3 mA; W centres the level between sf_cold and fs_hot, 19 um2} 0 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MB l=0.13u w=145u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=IN}
C {lab_pin.sym} 20 -230 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=OUT}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VSS}
C {lab_pin.sym} 200 -230 0 0 {name=l5 lab=OUT}
C {lab_pin.sym} 200 -170 0 0 {name=l6 lab=VSS}
T {mux-mode termination, 50 ohm with the switch at tt; 12 um carries 14.4 mA, twice the 7.3 mA of a follower with the probe left on at fs_hot} 400 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -300 0 0 {name=RT w=12e-6 l=1.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -330 0 0 {name=l7 lab=OUT}
C {lab_pin.sym} 400 -270 0 0 {name=l8 lab=NT}
T {switch ~5 ohm of the 50, off in pad mode; 24 fingers so each drain strip carries 0.3 mA of 7.3 mA} 400 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=MT l=0.13u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -200 0 0 {name=l9 lab=TERM}
C {lab_pin.sym} 420 -230 0 0 {name=l10 lab=NT}
C {lab_pin.sym} 420 -170 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 420 -200 0 0 {name=l12 lab=VSS}
