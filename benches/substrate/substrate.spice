* SUBSTRATE ESTIMATE
* One node under the IP holds every body and substrate terminal. It meets VSS
* through the sense pair's ring alone and the driven substrate through the
* spreading resistance of the IP's footprint. Both are taken from the kit's
* substrate resistivity toward the end that couples more (doc/substrate.rst).
.param substrate_tap=12.3k substrate_spread=1.66k
vsub SUB_FAR 0 dc 0 ac 0
xrspread SUB_FAR substrate Rparasitic R={substrate_spread} TC1=0
xrtap substrate VSS Rparasitic R={substrate_tap} TC1=0

* TAP THROUGH 25 OHM, REF HELD
vtap TAP_S 0 dc 0 ac 1
rtap TAP_S TAP 25
vref REF_S 0 0
rref REF_S REF 25

.control
op
let supply = v(vdd)
setplot const
let supply = op1.supply

* Each point is two runs: TAP alone for the chain gain, then the substrate alone.
foreach trim_code 0 32 63
  let code = $trim_code
  source $ROOT/benches/set_code.ctl
  foreach frequency 1e8 1e9
    alter @vsub[acmag] = 0
    alter @vtap[acmag] = 1
    ac lin 1 $frequency $frequency
    let gain = mag(v(outt) - v(outr))
    set tap_plot = $curplot

    alter @vtap[acmag] = 0
    alter @vsub[acmag] = 1
    ac lin 1 $frequency $frequency
    let diff = mag(v(outt) - v(outr))
    let common = mag(0.5*(v(outt) + v(outr)))
    let local = mag(v(substrate))
    let far = mag(v(sub_far))
    let tap_gain = {$tap_plot}.gain
    echo "substrate_result $trim_code $frequency $&diff $&common $&local $&far $&tap_gain"
    setplot const
  end
end
.endc
.end
