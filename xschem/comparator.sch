v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -100 -420 0 0 {name=p1 lab=VDD}
C {iopin.sym} -100 -400 0 0 {name=p2 lab=VSS}
C {ipin.sym} -100 -380 0 0 {name=p3 lab=INP}
C {ipin.sym} -100 -360 0 0 {name=p4 lab=INN}
C {ipin.sym} -100 -340 0 0 {name=p5 lab=CLK}
C {opin.sym} -100 -320 0 0 {name=p6 lab=DEC}
T {tail: off while CLK is high, W sets the integration current} 450 -465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -420 0 0 {name=M0 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -420 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} 420 -390 0 0 {name=l2 lab=TAIL}
C {lab_pin.sym} 420 -450 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 420 -420 0 0 {name=l4 lab=VDD}
T {input pair: 16 um2 for 0.78 mV offset sigma} 350 -315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -270 0 0 {name=M1 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -270 0 0 {name=l5 lab=INP}
C {lab_pin.sym} 320 -240 0 0 {name=l6 lab=XP}
C {lab_pin.sym} 320 -300 0 0 {name=l7 lab=TAIL}
C {lab_pin.sym} 320 -270 0 0 {name=l8 lab=VDD}
T {input pair: 16 um2 for 0.78 mV offset sigma} 570 -315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -270 0 0 {name=M2 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -270 0 0 {name=l9 lab=INN}
C {lab_pin.sym} 540 -240 0 0 {name=l10 lab=XN}
C {lab_pin.sym} 540 -300 0 0 {name=l11 lab=TAIL}
C {lab_pin.sym} 540 -270 0 0 {name=l12 lab=VDD}
T {PMOS latch: L=0.5u for matching} 350 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -120 0 0 {name=M3 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -120 0 0 {name=l13 lab=OUTP}
C {lab_pin.sym} 320 -90 0 0 {name=l14 lab=OUTN}
C {lab_pin.sym} 320 -150 0 0 {name=l15 lab=XP}
C {lab_pin.sym} 320 -120 0 0 {name=l16 lab=VDD}
T {PMOS latch: L=0.5u for matching} 570 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -120 0 0 {name=M4 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -120 0 0 {name=l17 lab=OUTN}
C {lab_pin.sym} 540 -90 0 0 {name=l18 lab=OUTP}
C {lab_pin.sym} 540 -150 0 0 {name=l19 lab=XN}
C {lab_pin.sym} 540 -120 0 0 {name=l20 lab=VDD}
T {NMOS latch: L=0.5u for matching} 350 -5 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 40 0 0 {name=M5 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 40 0 0 {name=l21 lab=OUTP}
C {lab_pin.sym} 320 10 0 0 {name=l22 lab=OUTN}
C {lab_pin.sym} 320 70 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 320 40 0 0 {name=l24 lab=VSS}
T {NMOS latch: L=0.5u for matching} 570 -5 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 40 0 0 {name=M6 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 40 0 0 {name=l25 lab=OUTN}
C {lab_pin.sym} 540 10 0 0 {name=l26 lab=OUTP}
C {lab_pin.sym} 540 70 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 540 40 0 0 {name=l28 lab=VSS}
T {reset: small, node settles in 1 ns} 850 -315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -270 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -270 0 0 {name=l29 lab=CLK}
C {lab_pin.sym} 820 -300 0 0 {name=l30 lab=XP}
C {lab_pin.sym} 820 -240 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 820 -270 0 0 {name=l32 lab=VSS}
T {reset: small, node settles in 1 ns} 1050 -315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -270 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -270 0 0 {name=l33 lab=CLK}
C {lab_pin.sym} 1020 -300 0 0 {name=l34 lab=XN}
C {lab_pin.sym} 1020 -240 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 1020 -270 0 0 {name=l36 lab=VSS}
T {reset: small, node settles in 1 ns} 850 -135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -90 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -90 0 0 {name=l37 lab=CLK}
C {lab_pin.sym} 820 -120 0 0 {name=l38 lab=OUTN}
C {lab_pin.sym} 820 -60 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 820 -90 0 0 {name=l40 lab=VSS}
T {reset: small, node settles in 1 ns} 1050 -135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -90 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -90 0 0 {name=l41 lab=CLK}
C {lab_pin.sym} 1020 -120 0 0 {name=l42 lab=OUTP}
C {lab_pin.sym} 1020 -60 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1020 -90 0 0 {name=l44 lab=VSS}
T {NOR: series PMOS at twice the NMOS width} 1350 -465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -420 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -420 0 0 {name=l45 lab=OUTN}
C {lab_pin.sym} 1320 -390 0 0 {name=l46 lab=NQ}
C {lab_pin.sym} 1320 -450 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 1320 -420 0 0 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -300 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -300 0 0 {name=l49 lab=QB}
C {lab_pin.sym} 1320 -270 0 0 {name=l50 lab=Q}
C {lab_pin.sym} 1320 -330 0 0 {name=l51 lab=NQ}
C {lab_pin.sym} 1320 -300 0 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -150 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -150 0 0 {name=l53 lab=OUTN}
C {lab_pin.sym} 1320 -180 0 0 {name=l54 lab=Q}
C {lab_pin.sym} 1320 -120 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1320 -150 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -30 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l57 lab=QB}
C {lab_pin.sym} 1320 -60 0 0 {name=l58 lab=Q}
C {lab_pin.sym} 1320 0 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1320 -30 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 -420 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1530 -420 0 0 {name=l61 lab=OUTP}
C {lab_pin.sym} 1570 -390 0 0 {name=l62 lab=NQB}
C {lab_pin.sym} 1570 -450 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 1570 -420 0 0 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 -300 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1530 -300 0 0 {name=l65 lab=Q}
C {lab_pin.sym} 1570 -270 0 0 {name=l66 lab=QB}
C {lab_pin.sym} 1570 -330 0 0 {name=l67 lab=NQB}
C {lab_pin.sym} 1570 -300 0 0 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 -150 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1530 -150 0 0 {name=l69 lab=OUTP}
C {lab_pin.sym} 1570 -180 0 0 {name=l70 lab=QB}
C {lab_pin.sym} 1570 -120 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1570 -150 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 -30 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1530 -30 0 0 {name=l73 lab=Q}
C {lab_pin.sym} 1570 -60 0 0 {name=l74 lab=QB}
C {lab_pin.sym} 1570 0 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 1570 -30 0 0 {name=l76 lab=VSS}
T {output inverter: drives the logic input and its wire} 1850 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -300 0 0 {name=M19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -300 0 0 {name=l77 lab=QB}
C {lab_pin.sym} 1820 -270 0 0 {name=l78 lab=DEC}
C {lab_pin.sym} 1820 -330 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} 1820 -300 0 0 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -150 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -150 0 0 {name=l81 lab=QB}
C {lab_pin.sym} 1820 -180 0 0 {name=l82 lab=DEC}
C {lab_pin.sym} 1820 -120 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 1820 -150 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 700 100 0 0 {name=Cwire_outp model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 700 70 0 0 {name=l85 lab=OUTP}
C {lab_pin.sym} 700 130 0 0 {name=l86 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 100 0 0 {name=Cwire_outn model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 70 0 0 {name=l87 lab=OUTN}
C {lab_pin.sym} 800 130 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1950 -220 0 0 {name=Cwire_dec model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1950 -250 0 0 {name=l89 lab=DEC}
C {lab_pin.sym} 1950 -190 0 0 {name=l90 lab=VSS}
