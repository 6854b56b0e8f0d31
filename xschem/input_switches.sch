v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -420 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -390 0 0 {name=p2 lab=VSS}
C {ipin.sym} -220 -200 0 0 {name=p3 lab=TAP}
C {ipin.sym} -220 0 0 0 {name=p4 lab=REF}
C {opin.sym} 440 -200 0 0 {name=p5 lab=G1}
C {opin.sym} 440 200 0 0 {name=p6 lab=G2}
C {ipin.sym} -40 -110 0 0 {name=p7 lab=CAL}
C {ipin.sym} -60 -280 0 0 {name=p8 lab=CAL_N}
C {ipin.sym} -60 280 0 0 {name=p9 lab=REF_ON}
C {ipin.sym} -40 110 0 0 {name=p10 lab=REF_SHUNT}
T {tap T-switch, open and shunted to REF while CAL is high} -200 -420 0 0 0.25 0.25 {}
T {two 40u halves in series, 32 ohm together at tt with the input at 0 V,} -200 -390 0 0 0.25 0.25 {}
T {each with its drain strips, the smaller junction, on the side nearer G1} -200 -365 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -220 1 0 {name=MST1 l=0.13u w=40u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -220 1 0 {name=MST2 l=0.13u w=40u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
T {MST1 40u/0.13u ng=16} -40 -185 0 0 0.2 0.2 {}
T {MST2 40u/0.13u ng=16} 160 -185 0 0 0.2 0.2 {}
N -220 -200 -30 -200 {}
N 30 -200 100 -200 {}
N 100 -200 170 -200 {}
N 230 -200 300 -200 {}
N 300 -200 440 -200 {}
N 0 -240 0 -280 {}
N -60 -280 0 -280 {}
N 0 -280 200 -280 {}
N 200 -280 200 -240 {}
N 0 -200 0 -165 {}
C {lab_pin.sym} 0 -165 0 1 {name=lb1 lab=VSS}
N 200 -200 200 -165 {}
C {lab_pin.sym} 200 -165 0 1 {name=lb2 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -110 0 0 {name=MSH l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
T {MSH 8u/0.13u ng=4} 160 -135 0 0 0.2 0.2 {}
T {holds MID within 8 mV of REF} 160 -115 0 0 0.2 0.2 {}
T {for 87 uA (TAP at -0.3 V, ff_hot)} 160 -95 0 0 0.2 0.2 {}
N 100 -200 100 -140 {}
N -40 -110 60 -110 {}
C {lab_pin.sym} 100 -110 0 1 {name=lb3 lab=VSS}
C {lab_pin.sym} 100 -170 0 1 {name=lb9 lab=MID}
N -220 0 -180 0 {}
N -180 0 100 0 {}
N 100 -80 100 0 {}
N 100 0 100 80 {}
N -180 0 -180 200 {}
N -180 200 -30 200 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 110 2 1 {name=MSRH l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
T {MSRH 8u/0.13u ng=4} 160 85 0 0 0.2 0.2 {}
T {copy of MSH, held off} 160 105 0 0 0.2 0.2 {}
N -40 110 60 110 {}
C {lab_pin.sym} 100 110 0 1 {name=lb4 lab=VSS}
C {lab_pin.sym} 100 170 0 1 {name=lb10 lab=MID_REF}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 1 1 {name=MSR1 l=0.13u w=40u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 220 1 1 {name=MSR2 l=0.13u w=40u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
T {MSR1 40u/0.13u ng=16} -40 175 0 0 0.2 0.2 {}
T {MSR2 40u/0.13u ng=16} 160 175 0 0 0.2 0.2 {}
N 30 200 100 200 {}
N 100 200 170 200 {}
N 100 140 100 200 {}
N 230 200 300 200 {}
N 300 200 440 200 {}
N 0 240 0 280 {}
N -60 280 0 280 {}
N 0 280 200 280 {}
N 200 280 200 240 {}
N 0 200 0 165 {}
C {lab_pin.sym} 0 165 0 1 {name=lb5 lab=VSS}
N 200 200 200 165 {}
C {lab_pin.sym} 200 165 0 1 {name=lb6 lab=VSS}
T {always-on copy of the tap half, so that G2 sees the} -220 330 0 0 0.25 0.25 {}
T {resistance and junctions of G1. Its gates come from a kit} -220 355 0 0 0.25 0.25 {}
T {inverter and buffer like those of CAL_N and CAL, so that} -220 380 0 0 0.25 0.25 {}
T {supply ripple and substrate reach G1 and G2 alike} -220 405 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 0 0 0 {name=MSC l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
T {MSC 4u/0.13u ng=2} 360 -25 0 0 0.2 0.2 {}
T {only DC accuracy counts,} 360 -5 0 0 0.2 0.2 {}
T {kept small for the G1 load} 360 15 0 0 0.2 0.2 {}
N 300 -200 300 -30 {}
N 300 30 300 200 {}
C {lab_pin.sym} 260 0 0 0 {name=lb7 lab=CAL}
C {lab_pin.sym} 300 0 0 1 {name=lb8 lab=VSS}
