v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 -160 0 0 {name=p3 lab=VBP}
C {ipin.sym} -200 -140 0 0 {name=p4 lab=NB}
T {kick: pulls VBP down while the loop is off} 0 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MS1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=SU}
C {lab_pin.sym} 20 -230 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VSS}
T {turns the kick off once NB rises, wins over MS3 by far} 300 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=MS2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -200 0 0 {name=l5 lab=NB}
C {lab_pin.sym} 320 -230 0 0 {name=l6 lab=SU}
C {lab_pin.sym} 320 -170 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 320 -200 0 0 {name=l8 lab=VSS}
T {weak pull-up, well under 1 uA} 0 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MS3 l=20u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -400 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} 20 -430 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 20 -370 0 0 {name=l11 lab=SU}
C {lab_pin.sym} 20 -400 0 0 {name=l12 lab=VDD}
