v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -80 -20 -100 -20 {}
L 4 -80 0 -100 0 {}
L 4 -80 20 -100 20 {}
L 4 80 -20 100 -20 {}
L 4 80 0 100 0 {}
B 4 -80 -60 80 60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout sim_pinnumber=1}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout sim_pinnumber=2}
B 5 -102.5 -22.5 -97.5 -17.5 {name=G1 dir=in sim_pinnumber=3}
B 5 -102.5 -2.5 -97.5 2.5 {name=G2 dir=in sim_pinnumber=4}
B 5 -102.5 17.5 -97.5 22.5 {name=VBP dir=in sim_pinnumber=5}
B 5 97.5 -22.5 102.5 -17.5 {name=S1 dir=out sim_pinnumber=6}
B 5 97.5 -2.5 102.5 2.5 {name=S2 dir=out sim_pinnumber=7}
T {@symname} 0 -6 0 0 0.25 0.25 {hcenter=true vcenter=true}
T {@name} 85 -80 0 0 0.2 0.2 {}
T {VDD} 4 -58 0 0 0.15 0.15 {}
T {VSS} 4 46 0 0 0.15 0.15 {}
T {G1} -76 -26 0 0 0.15 0.15 {}
T {G2} -76 -6 0 0 0.15 0.15 {}
T {VBP} -76 14 0 0 0.15 0.15 {}
T {S1} 76 -26 0 1 0.15 0.15 {}
T {S2} 76 -6 0 1 0.15 0.15 {}
