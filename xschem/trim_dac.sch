v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 1 {name=p1 lab=VDD}
C {iopin.sym} -200 -460 0 1 {name=p2 lab=VSS}
C {ipin.sym} -200 -320 0 0 {name=p3 lab=VBP}
C {ipin.sym} 1880 -180 0 1 {name=p4 lab=D5}
C {ipin.sym} 1540 -180 0 1 {name=p5 lab=D4}
C {ipin.sym} 1200 -180 0 1 {name=p6 lab=D3}
C {ipin.sym} 860 -180 0 1 {name=p7 lab=D2}
C {ipin.sym} 520 -180 0 1 {name=p8 lab=D1}
C {ipin.sym} 180 -180 0 1 {name=p9 lab=D0}
C {ipin.sym} 1720 -180 0 0 {name=p10 lab=D5_N}
C {ipin.sym} 1380 -180 0 0 {name=p11 lab=D4_N}
C {ipin.sym} 1040 -180 0 0 {name=p12 lab=D3_N}
C {ipin.sym} 700 -180 0 0 {name=p13 lab=D2_N}
C {ipin.sym} 360 -180 0 0 {name=p14 lab=D1_N}
C {ipin.sym} 20 -180 0 0 {name=p15 lab=D0_N}
C {ipin.sym} 2060 -180 0 0 {name=p16 lab=SHIFT_N}
C {ipin.sym} 2220 -180 0 1 {name=p17 lab=SHIFT}
C {opin.sym} 2780 -80 0 0 {name=p18 lab=S1}
C {opin.sym} 2780 -40 0 0 {name=p19 lab=S2}
T {One leg a bit. Units of 0.7u/0.5u, the length for matching and output resistance, the width for the LSB at ff_hot} 0 -580 0 0 0.25 0.25 {}
T {and m for the weight. Each unit has its own minimum switch pair, so the switches carry the same m. A unit steers} 0 -555 0 0 0.25 0.25 {}
T {into S1 while its D_N is low and into S2 while its D is low, so a code step moves both branches and code 31.5 balances} 0 -530 0 0 0.25 0.25 {}
N -200 -400 40 -400 {}
N -200 -320 0 -320 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -320 0 0 {name=MU0 l=0.5u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
T {MU0 0.7u/0.5u m=1} 160 -330 0 0 0.2 0.2 {}
N 100 -400 100 -350 {}
C {lab_pin.sym} 100 -320 0 1 {name=l1 lab=VDD}
N 0 -320 60 -320 {}
N 100 -290 100 -240 {}
N 60 -240 100 -240 {}
N 100 -240 140 -240 {}
N 60 -240 60 -210 {}
N 140 -240 140 -210 {}
C {lab_pin.sym} 100 -220 0 1 {name=l2 lab=N0}
N 100 -240 100 -220 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -180 0 0 {name=MA0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -180 0 1 {name=MK0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
T {MA0} 10 -150 0 0 0.2 0.2 {}
T {MK0} 150 -150 0 0 0.2 0.2 {}
N 60 -180 100 -180 {}
N 100 -180 140 -180 {}
C {lab_pin.sym} 100 -180 0 1 {name=l3 lab=VDD}
N 60 -150 60 -80 {}
N 140 -150 140 -40 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -320 0 0 {name=MU1 l=0.5u w=0.7u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
T {MU1 0.7u/0.5u m=2} 500 -330 0 0 0.2 0.2 {}
N 440 -400 440 -350 {}
C {lab_pin.sym} 440 -320 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} 400 -320 0 0 {name=l5 lab=VBP}
N 440 -290 440 -240 {}
N 400 -240 440 -240 {}
N 440 -240 480 -240 {}
N 400 -240 400 -210 {}
N 480 -240 480 -210 {}
C {lab_pin.sym} 440 -220 0 1 {name=l6 lab=N1}
N 440 -240 440 -220 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -180 0 0 {name=MA1 l=0.13u w=0.3u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -180 0 1 {name=MK1 l=0.13u w=0.3u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
T {MA1} 350 -150 0 0 0.2 0.2 {}
T {MK1} 490 -150 0 0 0.2 0.2 {}
N 400 -180 440 -180 {}
N 440 -180 480 -180 {}
C {lab_pin.sym} 440 -180 0 1 {name=l7 lab=VDD}
N 400 -150 400 -80 {}
N 480 -150 480 -40 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -320 0 0 {name=MU2 l=0.5u w=0.7u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
T {MU2 0.7u/0.5u m=4} 840 -330 0 0 0.2 0.2 {}
N 780 -400 780 -350 {}
C {lab_pin.sym} 780 -320 0 1 {name=l8 lab=VDD}
C {lab_pin.sym} 740 -320 0 0 {name=l9 lab=VBP}
N 780 -290 780 -240 {}
N 740 -240 780 -240 {}
N 780 -240 820 -240 {}
N 740 -240 740 -210 {}
N 820 -240 820 -210 {}
C {lab_pin.sym} 780 -220 0 1 {name=l10 lab=N2}
N 780 -240 780 -220 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -180 0 0 {name=MA2 l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -180 0 1 {name=MK2 l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
T {MA2} 690 -150 0 0 0.2 0.2 {}
T {MK2} 830 -150 0 0 0.2 0.2 {}
N 740 -180 780 -180 {}
N 780 -180 820 -180 {}
C {lab_pin.sym} 780 -180 0 1 {name=l11 lab=VDD}
N 740 -150 740 -80 {}
N 820 -150 820 -40 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -320 0 0 {name=MU3 l=0.5u w=0.7u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
T {MU3 0.7u/0.5u m=8} 1180 -330 0 0 0.2 0.2 {}
N 1120 -400 1120 -350 {}
C {lab_pin.sym} 1120 -320 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} 1080 -320 0 0 {name=l13 lab=VBP}
N 1120 -290 1120 -240 {}
N 1080 -240 1120 -240 {}
N 1120 -240 1160 -240 {}
N 1080 -240 1080 -210 {}
N 1160 -240 1160 -210 {}
C {lab_pin.sym} 1120 -220 0 1 {name=l14 lab=N3}
N 1120 -240 1120 -220 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -180 0 0 {name=MA3 l=0.13u w=0.3u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 -180 0 1 {name=MK3 l=0.13u w=0.3u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
T {MA3} 1030 -150 0 0 0.2 0.2 {}
T {MK3} 1170 -150 0 0 0.2 0.2 {}
N 1080 -180 1120 -180 {}
N 1120 -180 1160 -180 {}
C {lab_pin.sym} 1120 -180 0 1 {name=l15 lab=VDD}
N 1080 -150 1080 -80 {}
N 1160 -150 1160 -40 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -320 0 0 {name=MU4 l=0.5u w=0.7u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
T {MU4 0.7u/0.5u m=16} 1520 -330 0 0 0.2 0.2 {}
N 1460 -400 1460 -350 {}
C {lab_pin.sym} 1460 -320 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} 1420 -320 0 0 {name=l17 lab=VBP}
N 1460 -290 1460 -240 {}
N 1420 -240 1460 -240 {}
N 1460 -240 1500 -240 {}
N 1420 -240 1420 -210 {}
N 1500 -240 1500 -210 {}
C {lab_pin.sym} 1460 -220 0 1 {name=l18 lab=N4}
N 1460 -240 1460 -220 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -180 0 0 {name=MA4 l=0.13u w=0.3u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 -180 0 1 {name=MK4 l=0.13u w=0.3u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
T {MA4} 1370 -150 0 0 0.2 0.2 {}
T {MK4} 1510 -150 0 0 0.2 0.2 {}
N 1420 -180 1460 -180 {}
N 1460 -180 1500 -180 {}
C {lab_pin.sym} 1460 -180 0 1 {name=l19 lab=VDD}
N 1420 -150 1420 -80 {}
N 1500 -150 1500 -40 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 -320 0 0 {name=MU5 l=0.5u w=0.7u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
T {MU5 0.7u/0.5u m=32} 1860 -330 0 0 0.2 0.2 {}
N 1800 -400 1800 -350 {}
C {lab_pin.sym} 1800 -320 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 1760 -320 0 0 {name=l21 lab=VBP}
N 1800 -290 1800 -240 {}
N 1760 -240 1800 -240 {}
N 1800 -240 1840 -240 {}
N 1760 -240 1760 -210 {}
N 1840 -240 1840 -210 {}
C {lab_pin.sym} 1800 -220 0 1 {name=l22 lab=N5}
N 1800 -240 1800 -220 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 -180 0 0 {name=MA5 l=0.13u w=0.3u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 -180 0 1 {name=MK5 l=0.13u w=0.3u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
T {MA5} 1710 -150 0 0 0.2 0.2 {}
T {MK5} 1850 -150 0 0 0.2 0.2 {}
N 1760 -180 1800 -180 {}
N 1800 -180 1840 -180 {}
C {lab_pin.sym} 1800 -180 0 1 {name=l23 lab=VDD}
N 1760 -150 1760 -80 {}
N 1840 -150 1840 -40 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 -320 0 0 {name=MUC l=0.5u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
T {MUC 0.7u/0.5u m=1} 2200 -330 0 0 0.2 0.2 {}
N 2140 -400 2140 -350 {}
C {lab_pin.sym} 2140 -320 0 1 {name=l24 lab=VDD}
C {lab_pin.sym} 2100 -320 0 0 {name=l25 lab=VBP}
N 2140 -290 2140 -240 {}
N 2100 -240 2140 -240 {}
N 2140 -240 2180 -240 {}
N 2100 -240 2100 -210 {}
N 2180 -240 2180 -210 {}
C {lab_pin.sym} 2140 -220 0 1 {name=l26 lab=NC}
N 2140 -240 2140 -220 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 -180 0 0 {name=MAC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -180 0 1 {name=MKC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
T {MAC} 2050 -150 0 0 0.2 0.2 {}
T {MKC} 2190 -150 0 0 0.2 0.2 {}
N 2100 -180 2140 -180 {}
N 2140 -180 2180 -180 {}
C {lab_pin.sym} 2140 -180 0 1 {name=l27 lab=VDD}
N 2100 -150 2100 -40 {}
N 2180 -150 2180 -120 {}
C {lab_pin.sym} 2180 -120 0 1 {name=l28 lab=VSS}
T {centre unit, into S2 while SHIFT_N is low and} 2200 -300 0 0 0.2 0.2 {}
T {dumped to VSS while SHIFT_N is high, a half step} 2200 -280 0 0 0.2 0.2 {}
T {for one of the two searches} 2200 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2420 -180 0 0 {name=MAD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
T {MAD, off, so that S1 sees the} 2455 -150 0 0 0.2 0.2 {}
T {switch drains that S2 sees} 2455 -130 0 0 0.2 0.2 {}
N 2440 -210 2440 -240 {}
C {lab_pin.sym} 2440 -240 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 2400 -180 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 2440 -180 0 1 {name=l31 lab=VDD}
N 2440 -150 2440 -80 {}
N 40 -400 100 -400 {}
N 100 -400 440 -400 {}
N 440 -400 780 -400 {}
N 780 -400 1120 -400 {}
N 1120 -400 1460 -400 {}
N 1460 -400 1800 -400 {}
N 1800 -400 2140 -400 {}
N 60 -80 400 -80 {}
N 400 -80 740 -80 {}
N 740 -80 1080 -80 {}
N 1080 -80 1420 -80 {}
N 1420 -80 1760 -80 {}
N 1760 -80 2440 -80 {}
N 2440 -80 2780 -80 {}
N 140 -40 480 -40 {}
N 480 -40 820 -40 {}
N 820 -40 1160 -40 {}
N 1160 -40 1500 -40 {}
N 1500 -40 1840 -40 {}
N 1840 -40 2100 -40 {}
N 2100 -40 2780 -40 {}
