v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -160 0 0 {name=p3 lab=VBP}
C {ipin.sym} -300 -140 0 0 {name=p4 lab=D5}
C {ipin.sym} -300 -120 0 0 {name=p5 lab=D4}
C {ipin.sym} -300 -100 0 0 {name=p6 lab=D3}
C {ipin.sym} -300 -80 0 0 {name=p7 lab=D2}
C {ipin.sym} -300 -60 0 0 {name=p8 lab=D1}
C {ipin.sym} -300 -40 0 0 {name=p9 lab=D0}
C {ipin.sym} -300 -20 0 0 {name=p10 lab=DB5}
C {ipin.sym} -300 0 0 0 {name=p11 lab=DB4}
C {ipin.sym} -300 20 0 0 {name=p12 lab=DB3}
C {ipin.sym} -300 40 0 0 {name=p13 lab=DB2}
C {ipin.sym} -300 60 0 0 {name=p14 lab=DB1}
C {ipin.sym} -300 80 0 0 {name=p15 lab=DB0}
C {ipin.sym} -300 100 0 0 {name=p16 lab=SH}
C {ipin.sym} -300 120 0 0 {name=p17 lab=SHB}
C {opin.sym} -300 140 0 0 {name=p18 lab=S1}
C {opin.sym} -300 160 0 0 {name=p19 lab=S2}
T {units: L=0.5u for matching and output resistance, W sets the LSB at ff_hot} 0 -560 0 0 0.2 0.2 {}
T {each unit steers into S1 or S2, so a code step moves both branches and code 31.5 balances} 0 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=MU0 l=0.5u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -500 0 0 {name=l1 lab=VBP}
C {lab_pin.sym} 20 -470 0 0 {name=l2 lab=N0}
C {lab_pin.sym} 20 -530 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -500 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MA0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l5 lab=DB0}
C {lab_pin.sym} 20 -270 0 0 {name=l6 lab=S1}
C {lab_pin.sym} 20 -330 0 0 {name=l7 lab=N0}
C {lab_pin.sym} 20 -300 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MK0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l9 lab=D0}
C {lab_pin.sym} 20 -70 0 0 {name=l10 lab=S2}
C {lab_pin.sym} 20 -130 0 0 {name=l11 lab=N0}
C {lab_pin.sym} 20 -100 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -500 0 0 {name=MU1 l=0.5u w=0.7u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -500 0 0 {name=l13 lab=VBP}
C {lab_pin.sym} 220 -470 0 0 {name=l14 lab=N1}
C {lab_pin.sym} 220 -530 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 220 -500 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MA1 l=0.13u w=0.3u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -300 0 0 {name=l17 lab=DB1}
C {lab_pin.sym} 220 -270 0 0 {name=l18 lab=S1}
C {lab_pin.sym} 220 -330 0 0 {name=l19 lab=N1}
C {lab_pin.sym} 220 -300 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MK1 l=0.13u w=0.3u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -100 0 0 {name=l21 lab=D1}
C {lab_pin.sym} 220 -70 0 0 {name=l22 lab=S2}
C {lab_pin.sym} 220 -130 0 0 {name=l23 lab=N1}
C {lab_pin.sym} 220 -100 0 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -500 0 0 {name=MU2 l=0.5u w=0.7u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -500 0 0 {name=l25 lab=VBP}
C {lab_pin.sym} 420 -470 0 0 {name=l26 lab=N2}
C {lab_pin.sym} 420 -530 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 420 -500 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MA2 l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -300 0 0 {name=l29 lab=DB2}
C {lab_pin.sym} 420 -270 0 0 {name=l30 lab=S1}
C {lab_pin.sym} 420 -330 0 0 {name=l31 lab=N2}
C {lab_pin.sym} 420 -300 0 0 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MK2 l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -100 0 0 {name=l33 lab=D2}
C {lab_pin.sym} 420 -70 0 0 {name=l34 lab=S2}
C {lab_pin.sym} 420 -130 0 0 {name=l35 lab=N2}
C {lab_pin.sym} 420 -100 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -500 0 0 {name=MU3 l=0.5u w=0.7u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -500 0 0 {name=l37 lab=VBP}
C {lab_pin.sym} 620 -470 0 0 {name=l38 lab=N3}
C {lab_pin.sym} 620 -530 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 620 -500 0 0 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=MA3 l=0.13u w=0.3u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -300 0 0 {name=l41 lab=DB3}
C {lab_pin.sym} 620 -270 0 0 {name=l42 lab=S1}
C {lab_pin.sym} 620 -330 0 0 {name=l43 lab=N3}
C {lab_pin.sym} 620 -300 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MK3 l=0.13u w=0.3u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -100 0 0 {name=l45 lab=D3}
C {lab_pin.sym} 620 -70 0 0 {name=l46 lab=S2}
C {lab_pin.sym} 620 -130 0 0 {name=l47 lab=N3}
C {lab_pin.sym} 620 -100 0 0 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -500 0 0 {name=MU4 l=0.5u w=0.7u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -500 0 0 {name=l49 lab=VBP}
C {lab_pin.sym} 820 -470 0 0 {name=l50 lab=N4}
C {lab_pin.sym} 820 -530 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 820 -500 0 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=MA4 l=0.13u w=0.3u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -300 0 0 {name=l53 lab=DB4}
C {lab_pin.sym} 820 -270 0 0 {name=l54 lab=S1}
C {lab_pin.sym} 820 -330 0 0 {name=l55 lab=N4}
C {lab_pin.sym} 820 -300 0 0 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=MK4 l=0.13u w=0.3u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -100 0 0 {name=l57 lab=D4}
C {lab_pin.sym} 820 -70 0 0 {name=l58 lab=S2}
C {lab_pin.sym} 820 -130 0 0 {name=l59 lab=N4}
C {lab_pin.sym} 820 -100 0 0 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -500 0 0 {name=MU5 l=0.5u w=0.7u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -500 0 0 {name=l61 lab=VBP}
C {lab_pin.sym} 1020 -470 0 0 {name=l62 lab=N5}
C {lab_pin.sym} 1020 -530 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 1020 -500 0 0 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=MA5 l=0.13u w=0.3u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -300 0 0 {name=l65 lab=DB5}
C {lab_pin.sym} 1020 -270 0 0 {name=l66 lab=S1}
C {lab_pin.sym} 1020 -330 0 0 {name=l67 lab=N5}
C {lab_pin.sym} 1020 -300 0 0 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=MK5 l=0.13u w=0.3u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -100 0 0 {name=l69 lab=D5}
C {lab_pin.sym} 1020 -70 0 0 {name=l70 lab=S2}
C {lab_pin.sym} 1020 -130 0 0 {name=l71 lab=N5}
C {lab_pin.sym} 1020 -100 0 0 {name=l72 lab=VDD}
T {centre unit: into S2 while SH is low, otherwise dumped; a half step for one of the two searches} 1200 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -500 0 0 {name=MUC l=0.5u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -500 0 0 {name=l73 lab=VBP}
C {lab_pin.sym} 1220 -470 0 0 {name=l74 lab=NC}
C {lab_pin.sym} 1220 -530 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 1220 -500 0 0 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=MAC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -300 0 0 {name=l77 lab=SH}
C {lab_pin.sym} 1220 -270 0 0 {name=l78 lab=S2}
C {lab_pin.sym} 1220 -330 0 0 {name=l79 lab=NC}
C {lab_pin.sym} 1220 -300 0 0 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=MKC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -100 0 0 {name=l81 lab=SHB}
C {lab_pin.sym} 1220 -70 0 0 {name=l82 lab=VSS}
C {lab_pin.sym} 1220 -130 0 0 {name=l83 lab=NC}
C {lab_pin.sym} 1220 -100 0 0 {name=l84 lab=VDD}
T {off dummy: S1 sees the switch drains that S2 sees} 1400 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -300 0 0 {name=MAD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -300 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 1420 -270 0 0 {name=l86 lab=S1}
C {lab_pin.sym} 1420 -330 0 0 {name=l87 lab=VDD}
C {lab_pin.sym} 1420 -300 0 0 {name=l88 lab=VDD}
