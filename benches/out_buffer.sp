proberail output buffer gain from IN to OUT at 100 MHz into the pad load of the mode
.include $ROOT/benches/pad_load.spice

* SUPPLY
vsup VDD 0 {vdd}
vgnd VSS 0 0

* BUFFER AND PAD LOAD
* In pad mode the termination is off and the 50 ohm probe sits on the pad;
* in mux mode the termination is on and the pad is open.
vin IN VSS dc 0.7 ac 1
vterm TERM VSS {mux*vdd}
xdut VDD VSS IN OUT TERM out_buffer
xload VDD OUT VSS pad_load

.control
* IN is set where the output sits at 150 mV, the level the chain is centred on.
dc vin 0.3 1.3 1m
meas dc vin_level find v(in) when v(out)=0.15
alter vin dc = $&vin_level

op
let in_mv = v(in)*1e3
let out_mv = v(out)*1e3
print in_mv out_mv

ac lin 1 100meg 100meg
let gain = mag(v(out))
print gain
.endc
.end
