proberail sense pair follower gain at 100 MHz, each side driven alone
* SUPPLY
vsup VDD 0 {vdd}
vgnd VSS 0 0

* BIAS REFERENCE
* VBP comes from a diode-connected copy of one finger of M3 fed 52 uA, so each
* side carries about 1.3 mA at every corner. A fixed VBP would not hold that
* current, because the level it needs moves from 0.43 V to 0.80 V over the corners.
iref VBP VSS 52u
xref VBP VBP VDD VDD sg13_lv_pmos w=10u l=0.4u ng=1

* GATES AT GROUND, LOADS ON THE SOURCES
vg1 G1 VSS dc 0 ac 1
vg2 G2 VSS dc 0 ac 0
cs1 S1 VSS 60f
cs2 S2 VSS 60f

xdut VDD VSS G1 G2 VBP S1 S2 sense_pair

.control
op
let s1_mv = v(s1)*1e3
let s2_mv = v(s2)*1e3
let vbp_mv = v(vbp)*1e3
let side_ma = (-i(vsup) - 52e-6)/2*1e3
print s1_mv s2_mv vbp_mv side_ma

ac lin 1 100meg 100meg
let gain1 = mag(v(s1))
alter vg1 acmag=0
alter vg2 acmag=1
ac lin 1 100meg 100meg
let gain1 = ac1.gain1
let gain2 = mag(v(s2))
let gain = gain1
print gain
let gain = gain2
print gain
let gain_mismatch_pct = (gain1 - gain2)/(gain1 + gain2)*200
print gain_mismatch_pct
.endc
.end
