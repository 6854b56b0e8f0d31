v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -70 -160 70 -160 70 160 -70 160 -70 -160 {}
B 5 -2.5 -182.5 2.5 -177.5 {name=VDD dir=inout}
B 5 -2.5 177.5 2.5 182.5 {name=VSS dir=inout}
B 5 -92.5 -142.5 -87.5 -137.5 {name=VBP dir=in}
B 5 -92.5 -122.5 -87.5 -117.5 {name=D5 dir=in}
B 5 -92.5 -102.5 -87.5 -97.5 {name=D4 dir=in}
B 5 -92.5 -82.5 -87.5 -77.5 {name=D3 dir=in}
B 5 -92.5 -62.5 -87.5 -57.5 {name=D2 dir=in}
B 5 -92.5 -42.5 -87.5 -37.5 {name=D1 dir=in}
B 5 -92.5 -22.5 -87.5 -17.5 {name=D0 dir=in}
B 5 -92.5 -2.5 -87.5 2.5 {name=D5_N dir=in}
B 5 -92.5 17.5 -87.5 22.5 {name=D4_N dir=in}
B 5 -92.5 37.5 -87.5 42.5 {name=D3_N dir=in}
B 5 -92.5 57.5 -87.5 62.5 {name=D2_N dir=in}
B 5 -92.5 77.5 -87.5 82.5 {name=D1_N dir=in}
B 5 -92.5 97.5 -87.5 102.5 {name=D0_N dir=in}
B 5 -92.5 117.5 -87.5 122.5 {name=SHIFT_N dir=in}
B 5 -92.5 137.5 -87.5 142.5 {name=SHIFT dir=in}
B 5 87.5 -22.5 92.5 -17.5 {name=S1 dir=out}
B 5 87.5 -2.5 92.5 2.5 {name=S2 dir=out}
L 4 0 -180 0 -160 {}
L 4 0 160 0 180 {}
L 4 -90 -140 -70 -140 {}
L 4 -90 -120 -70 -120 {}
L 4 -90 -100 -70 -100 {}
L 4 -90 -80 -70 -80 {}
L 4 -90 -60 -70 -60 {}
L 4 -90 -40 -70 -40 {}
L 4 -90 -20 -70 -20 {}
L 4 -90 0 -70 0 {}
L 4 -90 20 -70 20 {}
L 4 -90 40 -70 40 {}
L 4 -90 60 -70 60 {}
L 4 -90 80 -70 80 {}
L 4 -90 100 -70 100 {}
L 4 -90 120 -70 120 {}
L 4 -90 140 -70 140 {}
L 4 70 -20 90 -20 {}
L 4 70 0 90 0 {}
T {VDD} 5 -158 0 0 0.15 0.15 {}
T {VSS} 5 146 0 0 0.15 0.15 {}
T {VBP} -65 -146 0 0 0.15 0.15 {}
T {D5} -65 -126 0 0 0.15 0.15 {}
T {D4} -65 -106 0 0 0.15 0.15 {}
T {D3} -65 -86 0 0 0.15 0.15 {}
T {D2} -65 -66 0 0 0.15 0.15 {}
T {D1} -65 -46 0 0 0.15 0.15 {}
T {D0} -65 -26 0 0 0.15 0.15 {}
T {D5_N} -65 -6 0 0 0.15 0.15 {}
T {D4_N} -65 14 0 0 0.15 0.15 {}
T {D3_N} -65 34 0 0 0.15 0.15 {}
T {D2_N} -65 54 0 0 0.15 0.15 {}
T {D1_N} -65 74 0 0 0.15 0.15 {}
T {D0_N} -65 94 0 0 0.15 0.15 {}
T {SHIFT_N} -65 114 0 0 0.15 0.15 {}
T {SHIFT} -65 134 0 0 0.15 0.15 {}
T {S1} 65 -26 0 1 0.15 0.15 {}
T {S2} 65 -6 0 1 0.15 0.15 {}
T {@symname} -70 -190 0 0 0.2 0.2 {}
T {@name} 40 -190 0 0 0.2 0.2 {}
