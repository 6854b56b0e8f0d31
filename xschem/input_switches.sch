v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -160 0 0 {name=p3 lab=TAP}
C {ipin.sym} -200 -140 0 0 {name=p4 lab=REF}
C {opin.sym} -200 -120 0 0 {name=p5 lab=G1}
C {opin.sym} -200 -100 0 0 {name=p6 lab=G2}
C {ipin.sym} -200 -80 0 0 {name=p7 lab=CAL}
C {ipin.sym} -200 -60 0 0 {name=p8 lab=CALB}
C {ipin.sym} -200 -40 0 0 {name=p9 lab=REFON}
C {ipin.sym} -200 -20 0 0 {name=p10 lab=REFSH}
T {tap switch as a T: two series halves of 40u, each about 12 ohm, so} 0 -300 0 0 0.2 0.2 {}
T {the pair keeps the 25 ohm of a single 20u switch; ~90 fF of channel} 0 -280 0 0 0.2 0.2 {}
T {each, so G1 carries about twice the load of the single switch. Each half} 0 -260 0 0 0.2 0.2 {}
T {has its inner diffusion, the smaller junction, on the node nearer the gate} 0 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MST1 l=0.13u w=40u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=CALB}
C {lab_pin.sym} 20 -230 0 0 {name=l2 lab=MID}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=TAP}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -80 0 0 {name=MST2 l=0.13u w=40u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -80 0 0 {name=l17 lab=CALB}
C {lab_pin.sym} 20 -110 0 0 {name=l18 lab=G1}
C {lab_pin.sym} 20 -50 0 0 {name=l19 lab=MID}
C {lab_pin.sym} 20 -80 0 0 {name=l20 lab=VSS}
T {midpoint shunt to REF while CAL is high: a tap below VSS turns MST1 on} 0 20 0 0 0.2 0.2 {}
T {through its grounded gate, and its current is taken from REF, which both} 0 40 0 0 0.2 0.2 {}
T {gates share. 8u holds MID within 8 mV of REF for the 87 uA of a -0.3 V tap at ff_hot, so} 0 60 0 0 0.2 0.2 {}
T {MST2 stays off; off in operation, it loads only MID} 0 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MSH l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 160 0 0 {name=l21 lab=CAL}
C {lab_pin.sym} 20 130 0 0 {name=l22 lab=MID}
C {lab_pin.sym} 20 190 0 0 {name=l23 lab=REF}
C {lab_pin.sym} 20 160 0 0 {name=l24 lab=VSS}
T {reference side copies the T, always on, so G1 and G2 see the same} 200 -340 0 0 0.2 0.2 {}
T {resistance and capacitance; the shunt copy stays off. Its gates are held} 200 -320 0 0 0.2 0.2 {}
T {by a kit inverter (REFON) and buffer (REFSH) like CALB and CAL, not by the} 200 -300 0 0 0.2 0.2 {}
T {rails, so supply ripple and the substrate reach G1 and G2 alike} 200 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=MSR1 l=0.13u w=40u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -200 0 0 {name=l5 lab=REFON}
C {lab_pin.sym} 220 -230 0 0 {name=l6 lab=MIDR}
C {lab_pin.sym} 220 -170 0 0 {name=l7 lab=REF}
C {lab_pin.sym} 220 -200 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -80 0 0 {name=MSR2 l=0.13u w=40u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -80 0 0 {name=l25 lab=REFON}
C {lab_pin.sym} 220 -110 0 0 {name=l26 lab=G2}
C {lab_pin.sym} 220 -50 0 0 {name=l27 lab=MIDR}
C {lab_pin.sym} 220 -80 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 160 0 0 {name=MSRH l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 160 0 0 {name=l29 lab=REFSH}
C {lab_pin.sym} 220 130 0 0 {name=l30 lab=MIDR}
C {lab_pin.sym} 220 190 0 0 {name=l31 lab=REF}
C {lab_pin.sym} 220 160 0 0 {name=l32 lab=VSS}
T {calibration short: only DC accuracy matters, kept small for G1 load} 400 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=MSC l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -200 0 0 {name=l9 lab=CAL}
C {lab_pin.sym} 420 -230 0 0 {name=l10 lab=G1}
C {lab_pin.sym} 420 -170 0 0 {name=l11 lab=G2}
C {lab_pin.sym} 420 -200 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 600 -230 0 0 {name=l13 lab=G1}
C {lab_pin.sym} 600 -170 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 700 -230 0 0 {name=l15 lab=G2}
C {lab_pin.sym} 700 -170 0 0 {name=l16 lab=VSS}
