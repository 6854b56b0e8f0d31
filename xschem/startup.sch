v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -480 0 1 {name=p1 lab=VDD}
C {iopin.sym} 40 -140 0 1 {name=p2 lab=VSS}
C {iopin.sym} 520 -310 0 0 {name=p3 lab=VBP}
C {ipin.sym} 40 -230 0 0 {name=p4 lab=NB}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -230 0 0 {name=MS1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {kick: pulls VBP down while the loop is off} 460 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -230 0 0 {name=MS2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {turns the kick off once NB rises,
wins over MS3 by far} -20 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -400 0 0 {name=MS3 l=20u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak pull-up, well under 1 uA} 260 -450 0 0 0.2 0.2 {}
N 40 -480 200 -480 {lab=VDD}
N 200 -480 240 -480 {lab=VDD}
N 40 -140 200 -140 {lab=VSS}
N 200 -140 240 -140 {lab=VSS}
N 240 -140 400 -140 {lab=VSS}
N 400 -140 440 -140 {lab=VSS}
N 200 -430 200 -480 {lab=VDD}
N 200 -400 240 -400 {lab=VDD}
N 240 -400 240 -480 {lab=VDD}
N 160 -400 120 -400 {lab=VSS}
C {lab_pin.sym} 120 -400 0 0 {name=l1 lab=VSS}
N 200 -370 200 -310 {lab=SU}
N 200 -310 200 -260 {lab=SU}
N 200 -310 300 -310 {lab=SU}
N 300 -310 300 -230 {lab=SU}
N 300 -230 360 -230 {lab=SU}
C {lab_wire.sym} 260 -310 0 0 {name=l2 lab=SU}
N 40 -230 160 -230 {lab=NB}
N 200 -200 200 -140 {lab=VSS}
N 200 -230 240 -230 {lab=VSS}
N 240 -230 240 -140 {lab=VSS}
N 400 -260 400 -310 {lab=VBP}
N 400 -310 520 -310 {lab=VBP}
N 400 -200 400 -140 {lab=VSS}
N 400 -230 440 -230 {lab=VSS}
N 440 -230 440 -140 {lab=VSS}
