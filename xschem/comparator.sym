v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 0 -80 0 -30 {}
L 4 0 30 0 80 {}
L 4 -80 -20 -100 -20 {}
L 4 -80 0 -100 0 {}
L 4 -80 20 -100 20 {}
L 4 80 0 100 0 {}
L 4 -80 -60 -80 60 {}
L 4 -80 -60 80 0 {}
L 4 -80 60 80 0 {}
L 4 -80 12 -70 20 {}
L 4 -80 28 -70 20 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout sim_pinnumber=1}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout sim_pinnumber=2}
B 5 -102.5 -22.5 -97.5 -17.5 {name=INP dir=in sim_pinnumber=3}
B 5 -102.5 -2.5 -97.5 2.5 {name=INN dir=in sim_pinnumber=4}
B 5 -102.5 17.5 -97.5 22.5 {name=EVAL_N dir=in sim_pinnumber=5}
B 5 97.5 -2.5 102.5 2.5 {name=DEC dir=out sim_pinnumber=6}
T {@symname} -20 -6 0 0 0.2 0.2 {hcenter=true vcenter=true}
T {@name} 20 -60 0 0 0.2 0.2 {}
T {VDD} 4 -72 0 0 0.15 0.15 {}
T {VSS} 4 60 0 0 0.15 0.15 {}
T {+} -76 -26 0 0 0.15 0.15 {}
T {-} -76 -6 0 0 0.15 0.15 {}
T {EVAL_N} -66 14 0 0 0.15 0.15 {}
T {DEC} 84 -16 0 0 0.15 0.15 {}
