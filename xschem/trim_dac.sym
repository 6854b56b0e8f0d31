v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 0 -200 0 -180 {}
L 4 0 180 0 200 {}
L 4 -80 -140 -100 -140 {}
L 4 -80 -120 -100 -120 {}
L 4 -80 -100 -100 -100 {}
L 4 -80 -80 -100 -80 {}
L 4 -80 -60 -100 -60 {}
L 4 -80 -40 -100 -40 {}
L 4 -80 -20 -100 -20 {}
L 4 -80 0 -100 0 {}
L 4 -80 20 -100 20 {}
L 4 -80 40 -100 40 {}
L 4 -80 60 -100 60 {}
L 4 -80 80 -100 80 {}
L 4 -80 100 -100 100 {}
L 4 -80 120 -100 120 {}
L 4 -80 140 -100 140 {}
L 4 80 -20 100 -20 {}
L 4 80 0 100 0 {}
B 4 -80 -180 80 180 {}
B 5 -2.5 -202.5 2.5 -197.5 {name=VDD dir=inout sim_pinnumber=1}
B 5 -2.5 197.5 2.5 202.5 {name=VSS dir=inout sim_pinnumber=2}
B 5 -102.5 -142.5 -97.5 -137.5 {name=VBP dir=in sim_pinnumber=3}
B 5 -102.5 -122.5 -97.5 -117.5 {name=D5 dir=in sim_pinnumber=4}
B 5 -102.5 -102.5 -97.5 -97.5 {name=D4 dir=in sim_pinnumber=5}
B 5 -102.5 -82.5 -97.5 -77.5 {name=D3 dir=in sim_pinnumber=6}
B 5 -102.5 -62.5 -97.5 -57.5 {name=D2 dir=in sim_pinnumber=7}
B 5 -102.5 -42.5 -97.5 -37.5 {name=D1 dir=in sim_pinnumber=8}
B 5 -102.5 -22.5 -97.5 -17.5 {name=D0 dir=in sim_pinnumber=9}
B 5 -102.5 -2.5 -97.5 2.5 {name=DB5 dir=in sim_pinnumber=10}
B 5 -102.5 17.5 -97.5 22.5 {name=DB4 dir=in sim_pinnumber=11}
B 5 -102.5 37.5 -97.5 42.5 {name=DB3 dir=in sim_pinnumber=12}
B 5 -102.5 57.5 -97.5 62.5 {name=DB2 dir=in sim_pinnumber=13}
B 5 -102.5 77.5 -97.5 82.5 {name=DB1 dir=in sim_pinnumber=14}
B 5 -102.5 97.5 -97.5 102.5 {name=DB0 dir=in sim_pinnumber=15}
B 5 -102.5 117.5 -97.5 122.5 {name=SH dir=in sim_pinnumber=16}
B 5 -102.5 137.5 -97.5 142.5 {name=SHB dir=in sim_pinnumber=17}
B 5 97.5 -22.5 102.5 -17.5 {name=S1 dir=out sim_pinnumber=18}
B 5 97.5 -2.5 102.5 2.5 {name=S2 dir=out sim_pinnumber=19}
T {@symname} 0 -6 0 0 0.25 0.25 {hcenter=true vcenter=true}
T {@name} 85 -200 0 0 0.2 0.2 {}
T {VDD} 4 -178 0 0 0.15 0.15 {}
T {VSS} 4 166 0 0 0.15 0.15 {}
T {VBP} -76 -146 0 0 0.15 0.15 {}
T {D5} -76 -126 0 0 0.15 0.15 {}
T {D4} -76 -106 0 0 0.15 0.15 {}
T {D3} -76 -86 0 0 0.15 0.15 {}
T {D2} -76 -66 0 0 0.15 0.15 {}
T {D1} -76 -46 0 0 0.15 0.15 {}
T {D0} -76 -26 0 0 0.15 0.15 {}
T {DB5} -76 -6 0 0 0.15 0.15 {}
T {DB4} -76 14 0 0 0.15 0.15 {}
T {DB3} -76 34 0 0 0.15 0.15 {}
T {DB2} -76 54 0 0 0.15 0.15 {}
T {DB1} -76 74 0 0 0.15 0.15 {}
T {DB0} -76 94 0 0 0.15 0.15 {}
T {SH} -76 114 0 0 0.15 0.15 {}
T {SHB} -76 134 0 0 0.15 0.15 {}
T {S1} 76 -26 0 1 0.15 0.15 {}
T {S2} 76 -6 0 1 0.15 0.15 {}
