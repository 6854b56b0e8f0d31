v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -70 -50 70 -50 70 50 -70 50 -70 -50 {}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
B 5 -92.5 -32.5 -87.5 -27.5 {name=OUTT dir=in}
B 5 -92.5 -12.5 -87.5 -7.5 {name=OUTR dir=in}
B 5 -92.5 7.5 -87.5 12.5 {name=CROSSED_EN dir=in}
B 5 -92.5 27.5 -87.5 32.5 {name=STRAIGHT_EN dir=in}
B 5 87.5 -12.5 92.5 -7.5 {name=INP dir=out}
B 5 87.5 7.5 92.5 12.5 {name=INN dir=out}
L 4 0 50 0 70 {}
L 4 -90 -30 -70 -30 {}
L 4 -90 -10 -70 -10 {}
L 4 -90 10 -70 10 {}
L 4 -90 30 -70 30 {}
L 4 70 -10 90 -10 {}
L 4 70 10 90 10 {}
T {VSS} 5 36 0 0 0.15 0.15 {}
T {OUTT} -65 -36 0 0 0.15 0.15 {}
T {OUTR} -65 -16 0 0 0.15 0.15 {}
T {CROSSED_EN} -65 4 0 0 0.15 0.15 {}
T {STRAIGHT_EN} -65 24 0 0 0.15 0.15 {}
T {INP} 65 -16 0 1 0.15 0.15 {}
T {INN} 65 4 0 1 0.15 0.15 {}
T {@symname} -70 -80 0 0 0.2 0.2 {}
T {@name} 40 -80 0 0 0.2 0.2 {}
