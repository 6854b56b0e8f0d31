chain and comparator models against their own equations
vsup VDD 0 1.2
vtap TAP 0 dc 0 ac 1
vref REF 0 0
vmux MUX 0 0
vd5 D5 0 1.2
vd4 D4 0 0
vd3 D3 0 0
vd2 D2 0 0
vd1 D1 0 0
vd0 D0 0 0
iprobe 0 OUTT dc 0 ac 0
nchain TAP REF OUTT OUTR VDD 0 MUX D5 D4 D3 D2 D1 D0 chain
.model chain proberail_chain gain=0.5 gain_mux=0.4 sense_pole=1e9
+ output_pole=100e9 output_pole_mux=1e9 input_offset=1e-3 step=1e-3
+ noise_white=5e-9 noise_corner=1e6 compression_scale=0.5 even_order=0.2
+ level=0.15 level_mux=0.2 rout=25 rout_mux=10 supply_current=2e-3 supply_current_mux=9e-3
rloadt OUTT 0 50 noisy=0
rloadr OUTR 0 50 noisy=0
vcmpn CMPN 0 0.15
vcmpp CMPP 0 0.15
ncmp CMPP CMPN DEC VDD 0 comparator
.model comparator proberail_comparator offset=2e-3

.control
pre_osdi $ROOT/build/model/proberail.osdi

* LEVEL AND OFFSET AT CODE 32
* The offset of 1 mV passes the shaped tanh as 1 mV - tanh(0.2)*(1 mV)^2/0.5 V.
op
let level = 0.5*(v(outt) + v(outr))
let offset_out = v(outt) - v(outr)
let offset_expected = 0.5*(1e-3 - tanh(0.2)*1e-6/0.5)
let check_level = abs(level - 0.15) lt 1e-9
let check_offset = abs(offset_out/offset_expected - 1) lt 1e-5
let check_supply = abs(-i(vsup)/(2e-3 + (v(outt) + v(outr))/50) - 1) lt 1e-6
echo "check_level = $&check_level"
echo "check_offset = $&check_offset"
echo "check_supply = $&check_supply"

* TRIM
* Code 31 moves the input down by one step of 1 mV, onto zero.
alter vd5 dc = 0
alter vd4 dc = 1.2
alter vd3 dc = 1.2
alter vd2 dc = 1.2
alter vd1 dc = 1.2
alter vd0 dc = 1.2
op
let trim_out = v(outt) - v(outr)
let check_trim = abs(trim_out) lt 1e-7
echo "check_trim = $&check_trim"
alter vd5 dc = 1.2
alter vd4 dc = 0
alter vd3 dc = 0
alter vd2 dc = 0
alter vd1 dc = 0
alter vd0 dc = 0

* GAIN, POLES AND OUTPUT RESISTANCE
* The 1 mV offset sets the small-signal slope of the tanh a little under one.
ac dec 3 1meg 1g
let slope = cosh(0.2)^2/cosh(1e-3/0.5 + 0.2)^2
let response = mag(v(outt) - v(outr))
let check_gain = abs(response[0]/(0.5*slope) - 1) lt 1e-4
let check_pole = abs(response[9]/(0.5*slope/sqrt(2*(1 + 1e-4))) - 1) lt 1e-3
echo "check_gain = $&check_gain"
echo "check_pole = $&check_pole"
alter @vtap[acmag] = 0
alter @iprobe[acmag] = 1
ac lin 1 1meg 1meg
let impedance = mag(v(outt))
let check_rout = abs(impedance - 50*25/75) lt 1e-6
echo "check_rout = $&check_rout"
alter @iprobe[acmag] = 0
alter @vtap[acmag] = 1

* MUX MODE
* The outputs now see the open pad, so level and gain are those into 1 Mohm,
* and the output pole moves down onto the sense pole.
alter vmux dc = 1.2
alter rloadt 1e6
alter rloadr 1e6
op
let level_mux = 0.5*(v(outt) + v(outr))
let check_level_mux = abs(level_mux - 0.2) lt 1e-9
let check_supply_mux = abs(-i(vsup)/(9e-3 + (v(outt) + v(outr))/1e6) - 1) lt 1e-6
echo "check_level_mux = $&check_level_mux"
echo "check_supply_mux = $&check_supply_mux"
ac dec 3 1meg 1g
let slope_mux = cosh(0.2)^2/cosh(1e-3/0.5 + 0.2)^2
let response_mux = mag(v(outt) - v(outr))
let check_gain_mux = abs(response_mux[0]/(0.4*slope_mux) - 1) lt 1e-4
let check_pole_mux = abs(response_mux[9]/(0.4*slope_mux/2) - 1) lt 1e-3
echo "check_gain_mux = $&check_gain_mux"
echo "check_pole_mux = $&check_pole_mux"
alter @vtap[acmag] = 0
alter @iprobe[acmag] = 1
ac lin 1 1meg 1meg
let impedance_mux = mag(v(outt))
let check_rout_mux = abs(impedance_mux - 1e6*10/(1e6 + 10)) lt 1e-6
echo "check_rout_mux = $&check_rout_mux"
alter @iprobe[acmag] = 0
alter @vtap[acmag] = 1
alter vmux dc = 0
alter rloadt 50
alter rloadr 50

* NOISE
noise v(outt, outr) vtap dec 1 1 1g
setplot previous
let check_flicker = abs(inoise_spectrum[0]/(5e-9*sqrt(1 + 1e6)) - 1) lt 1e-3
let check_white = abs(inoise_spectrum[9]/5e-9 - 1) lt 0.01
echo "check_flicker = $&check_flicker"
echo "check_white = $&check_white"

* SECOND ORDER
* With TAP at -11 and +9 mV the input sits at -10 and +10 mV, and the even
* part of the output is gain*(-tanh(b)/scale) times the square.
dc vtap -0.011 0.009 0.02
let transfer = v(outt) - v(outr)
let even = 0.5*(transfer[0] + transfer[1])
let check_even_order = abs(even/(0.5*(-tanh(0.2)/0.5)*1e-4) - 1) lt 0.01
echo "check_even_order = $&check_even_order"

* COMPARATOR
* DEC is half the supply at the 2 mV offset, low under it and high over it.
dc vcmpp 0.1515 0.1525 0.0005
let check_comparator = (v(dec)[0] lt 0.01) and (abs(v(dec)[1] - 0.6) lt 1e-6) and (v(dec)[2] gt 1.19)
echo "check_comparator = $&check_comparator"
.endc
.end
