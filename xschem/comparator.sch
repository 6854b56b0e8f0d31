v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -620 0 0 {name=p1 lab=VDD}
C {iopin.sym} -500 -600 0 0 {name=p2 lab=VSS}
C {ipin.sym} -500 -580 0 0 {name=p3 lab=INP}
C {ipin.sym} -500 -560 0 0 {name=p4 lab=INN}
C {ipin.sym} -500 -540 0 0 {name=p5 lab=CLK}
C {opin.sym} -500 -520 0 0 {name=p6 lab=DEC}
T {clock buffer: sharp local edges for the} -520 -320 0 0 0.2 0.2 {}
T {tail and the resets, whatever drives CLK} -520 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -450 -220 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -470 -220 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} -430 -190 0 0 {name=l2 lab=CLK_INV}
C {lab_pin.sym} -430 -250 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} -430 -220 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -450 -100 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -470 -100 0 0 {name=l5 lab=CLK}
C {lab_pin.sym} -430 -130 0 0 {name=l6 lab=CLK_INV}
C {lab_pin.sym} -430 -70 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} -430 -100 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -250 -220 0 0 {name=M25 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -270 -220 0 0 {name=l9 lab=CLK_INV}
C {lab_pin.sym} -230 -190 0 0 {name=l10 lab=CLK_BUF}
C {lab_pin.sym} -230 -250 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} -230 -220 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -250 -100 0 0 {name=M26 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -270 -100 0 0 {name=l13 lab=CLK_INV}
C {lab_pin.sym} -230 -130 0 0 {name=l14 lab=CLK_BUF}
C {lab_pin.sym} -230 -70 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} -230 -100 0 0 {name=l16 lab=VSS}
T {tail 8u/0.13u: a strong switch, so the pair sets the current;} 300 -700 0 0 0.2 0.2 {}
T {0.2 mV is decided in 3.6 ns at ss_cold} 300 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -600 0 0 {name=M0 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -600 0 0 {name=l17 lab=CLK_BUF}
C {lab_pin.sym} 320 -570 0 0 {name=l18 lab=TAIL}
C {lab_pin.sym} 320 -630 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 320 -600 0 0 {name=l20 lab=VDD}
T {input pair: four 40u/0.5u units per side in a common-centroid array. 80 um2 a side} 300 -540 0 0 0.2 0.2 {}
T {gives 0.35 mV threshold sigma across the pair, and the width keeps it near moderate} 300 -520 0 0 0.2 0.2 {}
T {inversion for gain. The kit draws one length error per device and that error counts} 300 -500 0 0 0.2 0.2 {}
T {at 0.5u, so the units stay separate devices: one 160u device per side would raise} 300 -480 0 0 0.2 0.2 {}
T {the share of the pair from 0.5 to 0.8 mV.} 300 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=M1A l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -400 0 0 {name=l21 lab=INP}
C {lab_pin.sym} 320 -370 0 0 {name=l22 lab=XP}
C {lab_pin.sym} 320 -430 0 0 {name=l23 lab=TAIL}
C {lab_pin.sym} 320 -400 0 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -400 0 0 {name=M1B l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 -400 0 0 {name=l25 lab=INP}
C {lab_pin.sym} 440 -370 0 0 {name=l26 lab=XP}
C {lab_pin.sym} 440 -430 0 0 {name=l27 lab=TAIL}
C {lab_pin.sym} 440 -400 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -400 0 0 {name=M1C l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -400 0 0 {name=l29 lab=INP}
C {lab_pin.sym} 560 -370 0 0 {name=l30 lab=XP}
C {lab_pin.sym} 560 -430 0 0 {name=l31 lab=TAIL}
C {lab_pin.sym} 560 -400 0 0 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -400 0 0 {name=M1D l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 -400 0 0 {name=l33 lab=INP}
C {lab_pin.sym} 680 -370 0 0 {name=l34 lab=XP}
C {lab_pin.sym} 680 -430 0 0 {name=l35 lab=TAIL}
C {lab_pin.sym} 680 -400 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -400 0 0 {name=M2A l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 -400 0 0 {name=l37 lab=INN}
C {lab_pin.sym} 800 -370 0 0 {name=l38 lab=XN}
C {lab_pin.sym} 800 -430 0 0 {name=l39 lab=TAIL}
C {lab_pin.sym} 800 -400 0 0 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -400 0 0 {name=M2B l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -400 0 0 {name=l41 lab=INN}
C {lab_pin.sym} 920 -370 0 0 {name=l42 lab=XN}
C {lab_pin.sym} 920 -430 0 0 {name=l43 lab=TAIL}
C {lab_pin.sym} 920 -400 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -400 0 0 {name=M2C l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 -400 0 0 {name=l45 lab=INN}
C {lab_pin.sym} 1040 -370 0 0 {name=l46 lab=XN}
C {lab_pin.sym} 1040 -430 0 0 {name=l47 lab=TAIL}
C {lab_pin.sym} 1040 -400 0 0 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -400 0 0 {name=M2D l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -400 0 0 {name=l49 lab=INN}
C {lab_pin.sym} 1160 -370 0 0 {name=l50 lab=XN}
C {lab_pin.sym} 1160 -430 0 0 {name=l51 lab=TAIL}
C {lab_pin.sym} 1160 -400 0 0 {name=l52 lab=VDD}
T {PMOS latch 32u/0.25u: wide and short, so it conducts while XP/XN} 300 -300 0 0 0.2 0.2 {}
T {still hold the difference; 8 um2 keeps its share near 0.5 mV} 300 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=M3 l=0.25u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -200 0 0 {name=l53 lab=OUTP}
C {lab_pin.sym} 320 -170 0 0 {name=l54 lab=OUTN}
C {lab_pin.sym} 320 -230 0 0 {name=l55 lab=XP}
C {lab_pin.sym} 320 -200 0 0 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -200 0 0 {name=M4 l=0.25u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -200 0 0 {name=l57 lab=OUTN}
C {lab_pin.sym} 560 -170 0 0 {name=l58 lab=OUTP}
C {lab_pin.sym} 560 -230 0 0 {name=l59 lab=XN}
C {lab_pin.sym} 560 -200 0 0 {name=l60 lab=VDD}
T {NMOS latch 16u/1u: long, so it engages after most of the gain;} 300 -100 0 0 0.2 0.2 {}
T {wide, so it still conducts early enough at ss_cold} 300 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M5 l=1u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l61 lab=OUTP}
C {lab_pin.sym} 320 -30 0 0 {name=l62 lab=OUTN}
C {lab_pin.sym} 320 30 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 0 0 0 {name=M6 l=1u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 0 0 0 {name=l65 lab=OUTN}
C {lab_pin.sym} 560 -30 0 0 {name=l66 lab=OUTP}
C {lab_pin.sym} 560 30 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 560 0 0 0 {name=l68 lab=VSS}
T {caps 20u/2u, about 0.5 pF while XP/XN sit below 0.7 V:} 1400 -540 0 0 0.2 0.2 {}
T {they hold the integrated difference while the pair runs out} 1400 -520 0 0 0.2 0.2 {}
T {of headroom and the PMOS latch turns on} 1400 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -400 0 0 {name=M21 l=2u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -400 0 0 {name=l69 lab=XP}
C {lab_pin.sym} 1420 -370 0 0 {name=l70 lab=VDD}
C {lab_pin.sym} 1420 -430 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 1420 -400 0 0 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 -400 0 0 {name=M22 l=2u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 -400 0 0 {name=l73 lab=XN}
C {lab_pin.sym} 1540 -370 0 0 {name=l74 lab=VDD}
C {lab_pin.sym} 1540 -430 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 1540 -400 0 0 {name=l76 lab=VDD}
T {XP/XN reset 4u/0.25u: node and cap below} 1400 -300 0 0 0.2 0.2 {}
T {3 mV within 2 ns at ss_cold} 1400 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -200 0 0 {name=M7 l=0.25u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -200 0 0 {name=l77 lab=CLK_BUF}
C {lab_pin.sym} 1420 -230 0 0 {name=l78 lab=XP}
C {lab_pin.sym} 1420 -170 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 1420 -200 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 -200 0 0 {name=M8 l=0.25u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 -200 0 0 {name=l81 lab=CLK_BUF}
C {lab_pin.sym} 1540 -230 0 0 {name=l82 lab=XN}
C {lab_pin.sym} 1540 -170 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 1540 -200 0 0 {name=l84 lab=VSS}
T {output reset 1u/0.13u: outputs back to microvolts} 1400 -100 0 0 0.2 0.2 {}
T {in the high phase at ss_cold, so no decision} 1400 -80 0 0 0.2 0.2 {}
T {carries over into the next} 1400 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 40 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 40 0 0 {name=l85 lab=CLK_BUF}
C {lab_pin.sym} 1420 10 0 0 {name=l86 lab=OUTN}
C {lab_pin.sym} 1420 70 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1420 40 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 40 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 40 0 0 {name=l89 lab=CLK_BUF}
C {lab_pin.sym} 1540 10 0 0 {name=l90 lab=OUTP}
C {lab_pin.sym} 1540 70 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 1540 40 0 0 {name=l92 lab=VSS}
T {output inverters: reset with the outputs every cycle, so the latch} 2100 -720 0 0 0.2 0.2 {}
T {sees the same load whatever DEC was. With the NOR gates on OUTP/OUTN} 2100 -700 0 0 0.2 0.2 {}
T {their state gave about 1 mV of memory.} 2100 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 -600 0 0 {name=M27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2130 -600 0 0 {name=l93 lab=OUTP}
C {lab_pin.sym} 2170 -570 0 0 {name=l94 lab=OUTP_INV}
C {lab_pin.sym} 2170 -630 0 0 {name=l95 lab=VDD}
C {lab_pin.sym} 2170 -600 0 0 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2150 -480 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2130 -480 0 0 {name=l97 lab=OUTP}
C {lab_pin.sym} 2170 -510 0 0 {name=l98 lab=OUTP_INV}
C {lab_pin.sym} 2170 -450 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 2170 -480 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -600 0 0 {name=M29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 -600 0 0 {name=l101 lab=OUTN}
C {lab_pin.sym} 2320 -570 0 0 {name=l102 lab=OUTN_INV}
C {lab_pin.sym} 2320 -630 0 0 {name=l103 lab=VDD}
C {lab_pin.sym} 2320 -600 0 0 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -480 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 -480 0 0 {name=l105 lab=OUTN}
C {lab_pin.sym} 2320 -510 0 0 {name=l106 lab=OUTN_INV}
C {lab_pin.sym} 2320 -450 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 2320 -480 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2450 -600 0 0 {name=M31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2430 -600 0 0 {name=l109 lab=OUTP_INV}
C {lab_pin.sym} 2470 -570 0 0 {name=l110 lab=OUTP_BUF}
C {lab_pin.sym} 2470 -630 0 0 {name=l111 lab=VDD}
C {lab_pin.sym} 2470 -600 0 0 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2450 -480 0 0 {name=M32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2430 -480 0 0 {name=l113 lab=OUTP_INV}
C {lab_pin.sym} 2470 -510 0 0 {name=l114 lab=OUTP_BUF}
C {lab_pin.sym} 2470 -450 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 2470 -480 0 0 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -600 0 0 {name=M33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 -600 0 0 {name=l117 lab=OUTN_INV}
C {lab_pin.sym} 2620 -570 0 0 {name=l118 lab=OUTN_BUF}
C {lab_pin.sym} 2620 -630 0 0 {name=l119 lab=VDD}
C {lab_pin.sym} 2620 -600 0 0 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -480 0 0 {name=M34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 -480 0 0 {name=l121 lab=OUTN_INV}
C {lab_pin.sym} 2620 -510 0 0 {name=l122 lab=OUTN_BUF}
C {lab_pin.sym} 2620 -450 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 2620 -480 0 0 {name=l124 lab=VSS}
T {NOR: series PMOS at twice the NMOS width} 2100 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 -300 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2130 -300 0 0 {name=l125 lab=OUTN_BUF}
C {lab_pin.sym} 2170 -270 0 0 {name=l126 lab=NQ}
C {lab_pin.sym} 2170 -330 0 0 {name=l127 lab=VDD}
C {lab_pin.sym} 2170 -300 0 0 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 -180 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2130 -180 0 0 {name=l129 lab=QB}
C {lab_pin.sym} 2170 -150 0 0 {name=l130 lab=Q}
C {lab_pin.sym} 2170 -210 0 0 {name=l131 lab=NQ}
C {lab_pin.sym} 2170 -180 0 0 {name=l132 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2150 -30 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2130 -30 0 0 {name=l133 lab=OUTN_BUF}
C {lab_pin.sym} 2170 -60 0 0 {name=l134 lab=Q}
C {lab_pin.sym} 2170 0 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 2170 -30 0 0 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2150 90 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2130 90 0 0 {name=l137 lab=QB}
C {lab_pin.sym} 2170 60 0 0 {name=l138 lab=Q}
C {lab_pin.sym} 2170 120 0 0 {name=l139 lab=VSS}
C {lab_pin.sym} 2170 90 0 0 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -300 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 -300 0 0 {name=l141 lab=OUTP_BUF}
C {lab_pin.sym} 2420 -270 0 0 {name=l142 lab=NQB}
C {lab_pin.sym} 2420 -330 0 0 {name=l143 lab=VDD}
C {lab_pin.sym} 2420 -300 0 0 {name=l144 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -180 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 -180 0 0 {name=l145 lab=Q}
C {lab_pin.sym} 2420 -150 0 0 {name=l146 lab=QB}
C {lab_pin.sym} 2420 -210 0 0 {name=l147 lab=NQB}
C {lab_pin.sym} 2420 -180 0 0 {name=l148 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -30 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 -30 0 0 {name=l149 lab=OUTP_BUF}
C {lab_pin.sym} 2420 -60 0 0 {name=l150 lab=QB}
C {lab_pin.sym} 2420 0 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 2420 -30 0 0 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 90 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 90 0 0 {name=l153 lab=Q}
C {lab_pin.sym} 2420 60 0 0 {name=l154 lab=QB}
C {lab_pin.sym} 2420 120 0 0 {name=l155 lab=VSS}
C {lab_pin.sym} 2420 90 0 0 {name=l156 lab=VSS}
T {output inverter: drives the} 2650 -260 0 0 0.2 0.2 {}
T {logic input and its wire} 2650 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -180 0 0 {name=M19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 -180 0 0 {name=l157 lab=QB}
C {lab_pin.sym} 2720 -150 0 0 {name=l158 lab=DEC}
C {lab_pin.sym} 2720 -210 0 0 {name=l159 lab=VDD}
C {lab_pin.sym} 2720 -180 0 0 {name=l160 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -30 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 -30 0 0 {name=l161 lab=QB}
C {lab_pin.sym} 2720 -60 0 0 {name=l162 lab=DEC}
C {lab_pin.sym} 2720 0 0 0 {name=l163 lab=VSS}
C {lab_pin.sym} 2720 -30 0 0 {name=l164 lab=VSS}
C {lab_pin.sym} 2850 -130 0 0 {name=l165 lab=DEC}
C {lab_pin.sym} 2850 -70 0 0 {name=l166 lab=VSS}
T {wire estimates: the pair array spans about 60 um} 300 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 150 0 0 {name=l167 lab=XP}
C {lab_pin.sym} 320 210 0 0 {name=l168 lab=VSS}
C {lab_pin.sym} 440 150 0 0 {name=l169 lab=XN}
C {lab_pin.sym} 440 210 0 0 {name=l170 lab=VSS}
C {lab_pin.sym} 560 150 0 0 {name=l171 lab=TAIL}
C {lab_pin.sym} 560 210 0 0 {name=l172 lab=VSS}
C {lab_pin.sym} 680 150 0 0 {name=l173 lab=OUTP}
C {lab_pin.sym} 680 210 0 0 {name=l174 lab=VSS}
C {lab_pin.sym} 800 150 0 0 {name=l175 lab=OUTN}
C {lab_pin.sym} 800 210 0 0 {name=l176 lab=VSS}
C {lab_pin.sym} 920 150 0 0 {name=l177 lab=CLK_BUF}
C {lab_pin.sym} 920 210 0 0 {name=l178 lab=VSS}
