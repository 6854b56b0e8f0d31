v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -70 -70 70 -70 70 70 -70 70 -70 -70 {}
B 5 -2.5 -92.5 2.5 -87.5 {name=VDD dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=VSS dir=inout}
B 5 -92.5 -52.5 -87.5 -47.5 {name=TAP dir=in}
B 5 -92.5 -32.5 -87.5 -27.5 {name=REF dir=in}
B 5 87.5 -12.5 92.5 -7.5 {name=G1 dir=out}
B 5 87.5 7.5 92.5 12.5 {name=G2 dir=out}
B 5 -92.5 -12.5 -87.5 -7.5 {name=CAL dir=in}
B 5 -92.5 7.5 -87.5 12.5 {name=CAL_N dir=in}
B 5 -92.5 27.5 -87.5 32.5 {name=REF_ON dir=in}
B 5 -92.5 47.5 -87.5 52.5 {name=REF_SHUNT dir=in}
L 4 0 -90 0 -70 {}
L 4 0 70 0 90 {}
L 4 -90 -50 -70 -50 {}
L 4 -90 -30 -70 -30 {}
L 4 70 -10 90 -10 {}
L 4 70 10 90 10 {}
L 4 -90 -10 -70 -10 {}
L 4 -90 10 -70 10 {}
L 4 -90 30 -70 30 {}
L 4 -90 50 -70 50 {}
T {VDD} 5 -68 0 0 0.15 0.15 {}
T {VSS} 5 56 0 0 0.15 0.15 {}
T {TAP} -65 -56 0 0 0.15 0.15 {}
T {REF} -65 -36 0 0 0.15 0.15 {}
T {G1} 65 -16 0 1 0.15 0.15 {}
T {G2} 65 4 0 1 0.15 0.15 {}
T {CAL} -65 -16 0 0 0.15 0.15 {}
T {CAL_N} -65 4 0 0 0.15 0.15 {}
T {REF_ON} -65 24 0 0 0.15 0.15 {}
T {REF_SHUNT} -65 44 0 0 0.15 0.15 {}
T {@symname} -70 -100 0 0 0.2 0.2 {}
T {@name} 40 -100 0 0 0.2 0.2 {}
