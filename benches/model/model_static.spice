* chain model at a fixed trim code with its pad loads
.include $ROOT/benches/pad_load.spice

* SUPPLY
vsup VDD 0 {vdd}
vgnd VSS 0 0

* MODE AND CODE 32
vmux MUX VSS {mux*vdd}
vd5 D5 VSS {vdd}
vd4 D4 VSS 0
vd3 D3 VSS 0
vd2 D2 VSS 0
vd1 D1 VSS 0
vd0 D0 VSS 0

* MODEL AND PAD LOADS
nchain TAP REF OUTT OUTR VDD VSS MUX D5 D4 D3 D2 D1 D0 chain_fit
xloadt VDD OUTT VSS pad_load
xloadr VDD OUTR VSS pad_load
