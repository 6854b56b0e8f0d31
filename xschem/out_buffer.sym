v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
B 4 -60 -40 60 40 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout sim_pinnumber=1}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout sim_pinnumber=2}
B 5 -82.5 -22.5 -77.5 -17.5 {name=IN dir=in sim_pinnumber=3}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=out sim_pinnumber=4}
B 5 -82.5 17.5 -77.5 22.5 {name=TERM dir=in sim_pinnumber=5}
T {@symname} 0 -6 0 0 0.25 0.25 {hcenter=true vcenter=true}
T {@name} 65 -40 0 0 0.2 0.2 {}
T {VDD} 4 -38 0 0 0.15 0.15 {}
T {VSS} 4 26 0 0 0.15 0.15 {}
T {IN} -56 -26 0 0 0.15 0.15 {}
T {TERM} -56 14 0 0 0.15 0.15 {}
T {OUT} 56 -6 0 1 0.15 0.15 {}
