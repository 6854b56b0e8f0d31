* whole chain at a fixed trim code with the comparator at rest
.include $ROOT/spice/proberail.spice
.include $ROOT/benches/pad_load.spice

* SUPPLY
vsup VDD 0 dc {vdd} ac 0
vgnd VSS 0 0

* CONTROLS AT CODE 32, CALIBRATION OFF
vclk CLK VSS 0
vcal CAL VSS 0
vswap SWAP VSS 0
vcmp CMP_EN VSS 0
vmux MUX VSS {mux*vdd}
vd5 D5 VSS {vdd}
vd4 D4 VSS 0
vd3 D3 VSS 0
vd2 D2 VSS 0
vd1 D1 VSS 0
vd0 D0 VSS 0

* CHIP AND PAD LOADS
xdut VDD VSS TAP REF OUTT OUTR CLK CAL SWAP CMP_EN MUX D5 D4 D3 D2 D1 D0 DEC proberail
xloadt VDD OUTT VSS pad_load
xloadr VDD OUTR VSS pad_load

* START OF EACH OPERATING POINT
* Every op starts from zero, where the idle comparator's latch is
* metastable, its inputs float behind the open crossbar and the bias loop
* sits in its off state. Newton then fails at every point, and at ss_cold
* gmin stepping too at some codes, which can end in a transient op. These
* guesses pick one latch state and the running bias and move no solution.
.nodeset v(xdut.xana.xcmp.q)=0 v(xdut.xana.xcmp.q_n)=1 v(xdut.xana.cmpp)=0.06 v(xdut.xana.cmpn)=0.06
.nodeset v(xdut.xana.vbp)=0.49 v(xdut.xana.nb)=0.48
