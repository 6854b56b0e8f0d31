* one output buffer into its pad load, driven at its input, cut from the top level
.include $ROOT/benches/pad_load.spice

* SUPPLY
vsup VDD 0 {vdd}
vgnd VSS 0 0

* INPUT AND TERMINATION
* The deck that includes this sets level, the sense pair's output at code 32.
vin S1 VSS dc {level} ac 1
vmux MUX VSS {mux*vdd}
xbterm MUX_BUF MUX VDD VSS sg13g2_buf_2

* BUFFER AND PAD LOAD
xbuft VDD VSS S1 OUTT_PIN MUX_BUF out_buffer
xloadt VDD OUTT VSS pad_load

* CROSSBAR AT REST
* Both paths of the comparator's crossbar hang on the pad, switched off.
* The far output sits at a pad level, quiet.
xswap VSS OUTT OUTR_REST VSS VSS CMPP CMPN swap_switches
vrest OUTR_REST VSS dc 0.15
