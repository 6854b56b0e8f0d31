proberail supply rejection, VDD ripple against the gain from TAP, codes 0, 32 and 63
.include $ROOT/benches/chain_static.spice

* TAP AND REF QUIET THROUGH 25 OHM
vtap TAP_S 0 dc 0 ac 0
rtap TAP_S TAP 25
vref REF_S 0 0
rref REF_S REF 25

.control
op
let supply = v(vdd)
setplot const
let supply = op1.supply

* Each point is two runs: TAP alone for the chain gain, then VDD alone with a
* ripple of 1 V, so the gate difference reads directly as a share of it.
foreach trim_code 0 32 63
  let code = $trim_code
  source $ROOT/benches/set_code.ctl
  foreach frequency 1e8 1e9
    alter @vsup[acmag] = 0
    alter @vtap[acmag] = 1
    ac lin 1 $frequency $frequency
    let gain = mag(v(outt) - v(outr))
    set tap_plot = $curplot

    alter @vtap[acmag] = 0
    alter @vsup[acmag] = 1
    ac lin 1 $frequency $frequency
    let ripple_out = mag(v(outt) - v(outr))
    let tap_gain = {$tap_plot}.gain
    let psrr_db = 20*log10(tap_gain/ripple_out)
    let gate_ripple_pct = 100*mag(v(xdut.xana.g1) - v(xdut.xana.g2))
    let frequency_mhz = $frequency/1e6
    echo code $trim_code
    print frequency_mhz psrr_db gate_ripple_pct
    setplot const
  end
end
.endc
.end
