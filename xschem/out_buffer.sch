v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 20 -340 0 0 {name=p1 lab=VDD}
C {iopin.sym} 200 160 0 0 {name=p2 lab=VSS}
C {ipin.sym} -120 -200 0 0 {name=p3 lab=IN}
C {opin.sym} 420 -120 0 0 {name=p4 lab=OUT}
C {ipin.sym} -120 30 0 0 {name=p5 lab=TERM}
N 20 -340 20 -230 {lab=VDD}
N -120 -200 -20 -200 {lab=IN}
N 20 -170 20 -120 {lab=OUT}
N 20 -120 420 -120 {lab=OUT}
N 200 -120 200 -90 {lab=OUT}
N 200 -30 200 0 {lab=NT}
N -120 30 160 30 {lab=TERM}
N 200 60 200 110 {lab=VSS}
N 200 30 240 30 {lab=VSS}
N 240 30 240 110 {lab=VSS}
N 200 110 240 110 {lab=VSS}
N 200 110 200 160 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MB l=0.13u w=145u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -200 0 1 {name=l1 lab=VSS}
T {follower into 50 ohm: ~150 mV and 3 mA;
W centres the level between sf_cold and fs_hot, 19 um2} -240 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -60 0 0 {name=RT w=12e-6 l=1.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {termination, 50 ohm with the switch at tt;
12 um carries 14.4 mA, twice the 7.3 mA
of a follower with the probe left on at fs_hot;
the one contact row of each head carries 10.5 mA} 280 -80 0 0 0.2 0.2 {}
C {lab_wire.sym} 200 -10 0 0 {name=l2 lab=NT}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 30 0 0 {name=MT l=0.13u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
T {switch ~5 ohm of the 50, off in pad mode;
24 fingers so each drain strip carries 0.3 mA of 7.3 mA} 280 10 0 0 0.2 0.2 {}
