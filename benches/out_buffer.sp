proberail output buffer gain from IN to OUT at 100 MHz, into the probe and into its own termination
* SUPPLY
vsup VDD 0 {vdd}
vgnd VSS 0 0

* ONE INPUT, TWO COPIES
* The pad-mode copy has the termination off and the 50 ohm probe on its output. The mux-mode
* copy has the termination on and only the pad and mux capacitance, 110 fF, on its output.
vin IN VSS dc 0.7 ac 1
xpad VDD VSS IN OUT_PAD VSS out_buffer
rprobe OUT_PAD VSS 50
cpad OUT_PAD VSS 110f
xmux VDD VSS IN OUT_MUX VDD out_buffer
cmux OUT_MUX VSS 110f

.control
* IN is set where the pad-mode output sits at 150 mV, the level the chain is centred on.
* Both copies then see the same IN, as they do behind the sense pair.
dc vin 0.3 1.3 1m
meas dc vin_level find v(in) when v(out_pad)=0.15
alter vin dc = $&vin_level

op
let in_mv = v(in)*1e3
let out_pad_mv = v(out_pad)*1e3
let out_mux_mv = v(out_mux)*1e3
let pad_ma = v(out_pad)/50*1e3
print in_mv out_pad_mv out_mux_mv pad_ma

ac lin 1 100meg 100meg
let gain_pad = mag(v(out_pad))
let gain_mux = mag(v(out_mux))
let gain = gain_pad
print gain
let gain = gain_mux
print gain
.endc
.end
