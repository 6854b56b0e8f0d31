v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -960 -800 0 1 {name=p1 lab=VDD}
C {iopin.sym} -960 -300 0 1 {name=p2 lab=VSS}
C {ipin.sym} -500 -560 0 0 {name=p3 lab=INP}
C {ipin.sym} 500 -560 2 0 {name=p4 lab=INN}
C {ipin.sym} -960 -550 0 0 {name=p5 lab=EVAL_N}
C {opin.sym} 1400 -550 0 0 {name=p6 lab=DEC}
N -960 -800 1320 -800 {lab=VDD}
N -960 -300 1320 -300 {lab=VSS}
T {clock buffer: sharp local edges for the tail
and the resets, whatever drives EVAL_N} -960 -900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -840 -740 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -820 -770 -820 -800 {lab=VDD}
C {lab_pin.sym} -820 -740 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -840 -360 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -820 -330 -820 -300 {lab=VSS}
C {lab_pin.sym} -820 -360 0 1 {name=l2 sig_type=std_logic lab=VSS}
N -860 -740 -860 -360 {lab=EVAL_N}
N -960 -550 -860 -550 {lab=EVAL_N}
N -820 -710 -820 -390 {lab=EVAL}
C {lab_wire.sym} -800 -550 0 0 {name=l3 sig_type=std_logic lab=EVAL}
C {sg13g2_pr/sg13_lv_pmos.sym} -740 -740 0 0 {name=M25 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N -720 -770 -720 -800 {lab=VDD}
C {lab_pin.sym} -720 -740 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -740 -360 0 0 {name=M26 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -720 -330 -720 -300 {lab=VSS}
C {lab_pin.sym} -720 -360 0 1 {name=l5 sig_type=std_logic lab=VSS}
N -820 -550 -760 -550 {lab=EVAL}
N -760 -740 -760 -360 {lab=EVAL}
N -720 -710 -720 -390 {lab=EVAL_N_BUF}
N -720 -550 -640 -550 {lab=EVAL_N_BUF}
C {lab_pin.sym} -640 -550 0 1 {name=l6 sig_type=std_logic lab=EVAL_N_BUF}
T {tail 8u/0.13u: a strong switch, so the pair
sets the current; 0.2 mV is decided
in 3.6 ns at ss_cold} 40 -900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -740 0 0 {name=M0 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 0 -770 0 -800 {lab=VDD}
C {lab_pin.sym} 0 -740 0 1 {name=l7 sig_type=std_logic lab=VDD}
N -40 -740 -80 -740 {lab=EVAL_N_BUF}
C {lab_pin.sym} -80 -740 0 0 {name=l8 sig_type=std_logic lab=EVAL_N_BUF}
N 0 -710 0 -690 {lab=TAIL}
C {lab_wire.sym} 0 -690 0 0 {name=l9 sig_type=std_logic lab=TAIL}
N -340 -690 340 -690 {lab=TAIL}
T {input pair: four 40u/0.5u units a side, common centroid when drawn. 80 um2 a side gives
0.35 mV threshold sigma across the pair, near moderate inversion for gain. The kit
draws one length error per device, so the units stay separate devices: one 160u
device a side would raise the pair's share from 0.5 to 0.8 mV} -420 -1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -360 -640 0 0 {name=M1A l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N -340 -670 -340 -690 {lab=TAIL}
C {lab_pin.sym} -340 -640 0 1 {name=l10 sig_type=std_logic lab=VDD}
N -340 -610 -340 -590 {lab=XP}
N -380 -640 -380 -560 {lab=INP}
C {sg13g2_pr/sg13_lv_pmos.sym} -280 -640 0 0 {name=M1B l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N -260 -670 -260 -690 {lab=TAIL}
C {lab_pin.sym} -260 -640 0 1 {name=l11 sig_type=std_logic lab=VDD}
N -260 -610 -260 -590 {lab=XP}
N -300 -640 -300 -560 {lab=INP}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -640 0 0 {name=M1C l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N -180 -670 -180 -690 {lab=TAIL}
C {lab_pin.sym} -180 -640 0 1 {name=l12 sig_type=std_logic lab=VDD}
N -180 -610 -180 -590 {lab=XP}
N -220 -640 -220 -560 {lab=INP}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 -640 0 0 {name=M1D l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N -100 -670 -100 -690 {lab=TAIL}
C {lab_pin.sym} -100 -640 0 1 {name=l13 sig_type=std_logic lab=VDD}
N -100 -610 -100 -590 {lab=XP}
N -140 -640 -140 -560 {lab=INP}
N -340 -590 -100 -590 {lab=XP}
N -500 -560 -140 -560 {lab=INP}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -640 0 1 {name=M2A l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 100 -670 100 -690 {lab=TAIL}
C {lab_pin.sym} 100 -640 0 0 {name=l14 sig_type=std_logic lab=VDD}
N 100 -610 100 -590 {lab=XN}
N 140 -640 140 -560 {lab=INN}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -640 0 1 {name=M2B l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 180 -670 180 -690 {lab=TAIL}
C {lab_pin.sym} 180 -640 0 0 {name=l15 sig_type=std_logic lab=VDD}
N 180 -610 180 -590 {lab=XN}
N 220 -640 220 -560 {lab=INN}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -640 0 1 {name=M2C l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 260 -670 260 -690 {lab=TAIL}
C {lab_pin.sym} 260 -640 0 0 {name=l16 sig_type=std_logic lab=VDD}
N 260 -610 260 -590 {lab=XN}
N 300 -640 300 -560 {lab=INN}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -640 0 1 {name=M2D l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 340 -670 340 -690 {lab=TAIL}
C {lab_pin.sym} 340 -640 0 0 {name=l17 sig_type=std_logic lab=VDD}
N 340 -610 340 -590 {lab=XN}
N 380 -640 380 -560 {lab=INN}
N 100 -590 340 -590 {lab=XN}
N 140 -560 500 -560 {lab=INN}
C {lab_wire.sym} -240 -590 0 0 {name=l18 sig_type=std_logic lab=XP}
C {lab_wire.sym} 240 -590 0 0 {name=l19 sig_type=std_logic lab=XN}
T {PMOS latch 32u/0.25u: wide and short, so it
conducts while XP/XN still hold the difference;
8 um2 keeps its share near 0.5 mV} 140 -545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 -480 0 1 {name=M3 l=0.25u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -100 -480 0 0 {name=l20 sig_type=std_logic lab=VDD}
N -100 -590 -100 -510 {lab=XP}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 -380 0 1 {name=M5 l=1u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -100 -380 0 0 {name=l21 sig_type=std_logic lab=VSS}
N -100 -350 -100 -300 {lab=VSS}
N -100 -450 -100 -410 {lab=OUTN}
N -60 -480 -60 -380 {lab=OUTP}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -480 0 0 {name=M4 l=0.25u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -480 0 1 {name=l22 sig_type=std_logic lab=VDD}
N 100 -590 100 -510 {lab=XN}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -380 0 0 {name=M6 l=1u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 -380 0 1 {name=l23 sig_type=std_logic lab=VSS}
N 100 -350 100 -300 {lab=VSS}
N 100 -450 100 -410 {lab=OUTP}
N 60 -480 60 -380 {lab=OUTN}
N -60 -440 100 -420 {lab=OUTP}
N 60 -440 -100 -420 {lab=OUTN}
C {lab_wire.sym} -100 -430 0 0 {name=l24 sig_type=std_logic lab=OUTN}
C {lab_wire.sym} 100 -430 0 0 {name=l25 sig_type=std_logic lab=OUTP}
T {NMOS latch 16u/1u: long, so it engages after most
of the gain; wide, so it still conducts early
enough at ss_cold} 140 -345 0 0 0.2 0.2 {}
T {caps 20u/2u, about 0.5 pF while XP/XN sit below
0.7 V: they hold the integrated difference while the
pair runs out of headroom and the PMOS latch turns on} -700 -1110 0 0 0.2 0.2 {}
N -100 -540 -460 -540 {lab=XP}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -480 0 1 {name=M21 l=2u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
N -280 -480 -280 -540 {lab=XP}
N -320 -510 -340 -510 {lab=VDD}
N -320 -450 -340 -450 {lab=VDD}
N -340 -510 -340 -450 {lab=VDD}
N -320 -480 -340 -480 {lab=VDD}
C {lab_pin.sym} -340 -510 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 -480 0 0 {name=M7 l=0.25u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -460 -540 -460 -510 {lab=XP}
N -460 -450 -460 -300 {lab=VSS}
C {lab_pin.sym} -460 -480 0 1 {name=l27 sig_type=std_logic lab=VSS}
N -500 -480 -540 -480 {lab=EVAL_N_BUF}
C {lab_pin.sym} -540 -480 0 1 {name=l28 sig_type=std_logic lab=EVAL_N_BUF}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -380 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -100 -430 -180 -430 {lab=OUTN}
N -180 -430 -180 -410 {lab=OUTN}
N -180 -350 -180 -300 {lab=VSS}
C {lab_pin.sym} -180 -380 0 1 {name=l29 sig_type=std_logic lab=VSS}
N -220 -380 -260 -380 {lab=EVAL_N_BUF}
C {lab_pin.sym} -260 -380 0 1 {name=l30 sig_type=std_logic lab=EVAL_N_BUF}
N 100 -540 460 -540 {lab=XN}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -480 0 0 {name=M22 l=2u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
N 280 -480 280 -540 {lab=XN}
N 320 -510 340 -510 {lab=VDD}
N 320 -450 340 -450 {lab=VDD}
N 340 -510 340 -450 {lab=VDD}
N 320 -480 340 -480 {lab=VDD}
C {lab_pin.sym} 340 -510 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -480 0 1 {name=M8 l=0.25u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 460 -540 460 -510 {lab=XN}
N 460 -450 460 -300 {lab=VSS}
C {lab_pin.sym} 460 -480 0 0 {name=l32 sig_type=std_logic lab=VSS}
N 500 -480 540 -480 {lab=EVAL_N_BUF}
C {lab_pin.sym} 540 -480 0 0 {name=l33 sig_type=std_logic lab=EVAL_N_BUF}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -380 0 1 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 100 -430 180 -430 {lab=OUTP}
N 180 -430 180 -410 {lab=OUTP}
N 180 -350 180 -300 {lab=VSS}
C {lab_pin.sym} 180 -380 0 0 {name=l34 sig_type=std_logic lab=VSS}
N 220 -380 260 -380 {lab=EVAL_N_BUF}
C {lab_pin.sym} 260 -380 0 0 {name=l35 sig_type=std_logic lab=EVAL_N_BUF}
T {XP/XN resets 4u/0.25u: node and cap below
3 mV within 2 ns at ss_cold} 360 -600 0 0 0.2 0.2 {}
T {output resets 1u/0.13u: outputs back to microvolts
in the high phase at ss_cold, so no decision
carries over into the next} -660 -250 0 0 0.2 0.2 {}
T {output inverters: reset with the outputs every cycle,
so the latch sees the same load whatever DEC was.
With the NOR gates on OUTP/OUTN their state gave
about 1 mV of memory} 560 -1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -740 0 0 {name=M27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 660 -770 660 -800 {lab=VDD}
C {lab_pin.sym} 660 -740 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -620 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 660 -590 660 -570 {lab=VSS}
C {lab_pin.sym} 660 -620 0 1 {name=l37 sig_type=std_logic lab=VSS}
N 620 -740 620 -620 {lab=OUTP}
N 660 -710 660 -650 {lab=OUTP_N}
N 600 -680 620 -680 {lab=OUTP}
C {lab_pin.sym} 600 -680 0 0 {name=l38 sig_type=std_logic lab=OUTP}
N 660 -680 720 -680 {lab=OUTP_N}
C {lab_wire.sym} 690 -680 0 0 {name=l39 sig_type=std_logic lab=OUTP_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -740 0 0 {name=M31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 760 -770 760 -800 {lab=VDD}
C {lab_pin.sym} 760 -740 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -620 0 0 {name=M32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 760 -590 760 -570 {lab=VSS}
C {lab_pin.sym} 760 -620 0 1 {name=l41 sig_type=std_logic lab=VSS}
N 720 -740 720 -620 {lab=OUTP_N}
N 760 -710 760 -650 {lab=OUTP_BUF}
N 620 -570 780 -570 {lab=VSS}
C {lab_pin.sym} 780 -570 0 1 {name=l42 sig_type=std_logic lab=VSS}
N 760 -680 800 -680 {lab=OUTP_BUF}
C {lab_pin.sym} 800 -680 0 1 {name=l43 sig_type=std_logic lab=OUTP_BUF}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -480 0 0 {name=M29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 660 -510 660 -530 {lab=VDD}
C {lab_pin.sym} 660 -480 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -360 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 660 -330 660 -300 {lab=VSS}
C {lab_pin.sym} 660 -360 0 1 {name=l45 sig_type=std_logic lab=VSS}
N 620 -480 620 -360 {lab=OUTN}
N 660 -450 660 -390 {lab=OUTN_N}
N 600 -420 620 -420 {lab=OUTN}
C {lab_pin.sym} 600 -420 0 0 {name=l46 sig_type=std_logic lab=OUTN}
N 660 -420 720 -420 {lab=OUTN_N}
C {lab_wire.sym} 690 -420 0 0 {name=l47 sig_type=std_logic lab=OUTN_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -480 0 0 {name=M33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 760 -510 760 -530 {lab=VDD}
C {lab_pin.sym} 760 -480 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -360 0 0 {name=M34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 760 -330 760 -300 {lab=VSS}
C {lab_pin.sym} 760 -360 0 1 {name=l49 sig_type=std_logic lab=VSS}
N 720 -480 720 -360 {lab=OUTN_N}
N 760 -450 760 -390 {lab=OUTN_BUF}
N 620 -530 780 -530 {lab=VDD}
C {lab_pin.sym} 780 -530 0 1 {name=l50 sig_type=std_logic lab=VDD}
N 760 -420 880 -420 {lab=OUTN_BUF}
C {lab_wire.sym} 820 -420 0 0 {name=l51 sig_type=std_logic lab=OUTN_BUF}
T {NOR latch: holds DEC through the reset phase,
when both inputs are low; series PMOS at twice
the NMOS width} 860 -900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -740 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -660 0 1 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 920 -770 920 -800 {lab=VDD}
C {lab_pin.sym} 920 -740 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 -660 0 1 {name=l53 sig_type=std_logic lab=VDD}
N 920 -710 920 -690 {lab=Q_STACK}
C {lab_wire.sym} 920 -700 0 0 {name=l54 sig_type=std_logic lab=Q_STACK}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -420 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -420 0 1 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 920 -390 920 -300 {lab=VSS}
N 960 -390 960 -300 {lab=VSS}
C {lab_pin.sym} 920 -420 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 -420 0 0 {name=l56 sig_type=std_logic lab=VSS}
N 920 -630 920 -470 {lab=Q}
N 920 -470 960 -470 {lab=Q}
N 920 -450 920 -470 {lab=Q}
N 960 -470 960 -450 {lab=Q}
N 880 -740 880 -420 {lab=OUTN_BUF}
N 960 -660 1000 -660 {lab=Q_N}
N 1000 -660 1000 -420 {lab=Q_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 -740 0 1 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -660 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1160 -770 1160 -800 {lab=VDD}
C {lab_pin.sym} 1160 -740 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1160 -660 0 0 {name=l58 sig_type=std_logic lab=VDD}
N 1160 -710 1160 -690 {lab=Q_N_STACK}
C {lab_wire.sym} 1160 -700 0 0 {name=l59 sig_type=std_logic lab=Q_N_STACK}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -420 0 1 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -420 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1160 -390 1160 -300 {lab=VSS}
N 1120 -390 1120 -300 {lab=VSS}
C {lab_pin.sym} 1160 -420 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 -420 0 1 {name=l61 sig_type=std_logic lab=VSS}
N 1160 -630 1160 -470 {lab=Q_N}
N 1160 -470 1120 -470 {lab=Q_N}
N 1160 -450 1160 -470 {lab=Q_N}
N 1120 -470 1120 -450 {lab=Q_N}
N 1200 -740 1200 -420 {lab=OUTP_BUF}
N 1120 -660 1080 -660 {lab=Q}
N 1080 -660 1080 -420 {lab=Q}
C {lab_wire.sym} 920 -500 0 0 {name=l62 sig_type=std_logic lab=Q}
C {lab_wire.sym} 1160 -500 0 0 {name=l63 sig_type=std_logic lab=Q_N}
N 920 -550 1080 -530 {lab=Q}
N 1160 -550 1000 -530 {lab=Q_N}
N 1200 -580 1230 -580 {lab=OUTP_BUF}
C {lab_pin.sym} 1230 -580 0 1 {name=l64 sig_type=std_logic lab=OUTP_BUF}
T {output inverter: drives the
logic input and its wire} 1300 -900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -740 0 0 {name=M19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1320 -770 1320 -800 {lab=VDD}
C {lab_pin.sym} 1320 -740 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -360 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1320 -330 1320 -300 {lab=VSS}
C {lab_pin.sym} 1320 -360 0 1 {name=l66 sig_type=std_logic lab=VSS}
N 1280 -740 1280 -360 {lab=Q_N}
N 1160 -600 1280 -600 {lab=Q_N}
N 1320 -710 1320 -390 {lab=DEC}
N 1320 -550 1400 -550 {lab=DEC}
