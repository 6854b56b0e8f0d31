set script_dir [file dirname [file normalize [info script]]]
source [file join $script_dir fit.tcl]
source [file join $script_dir decks.tcl]

# SETTINGS
set root [pwd]
lassign [signoff_settings "model bench"] work corner header netlist

# Tones: 100 MHz for compression; 100 and 120 MHz of 20 mV each for the
# second-order product at 20 MHz, which one 50 ns window holds whole.
set tone 100e6
set amplitudes {0.01 0.2 0.35 0.5 0.65 0.8}
set tone_settle 5e-9
set tone_window 20e-9
set two_tone_amplitude 0.02
set two_tone_low 100e6
set two_tone_high 120e6
set two_tone_settle 10e-9
set two_tone_window 50e-9
set midband 10e6

# TRANSISTOR STATIC AND SMALL-SIGNAL RUNS
set folder [file join $work transistor_static]
set deck [chain_deck $root "proberail model fit, static and small-signal runs of the transistors at $corner" \
    [list $header $netlist [stdcell_netlist] [file join $root benches chain_static.spice]] {
* TAP DRIVEN THROUGH 25 OHM, REF HELD
vtap TAP_S 0 dc 0 ac 1
rtap TAP_S TAP 25
vref REF_S 0 0
rref REF_S REF 25

* TEST CURRENT INTO OUTT
iprobe VSS OUTT dc 0 ac 0
}]
append deck [string map [list @ROOT@ $root @MIDBAND@ $midband] {
.control
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)
setplot const
let supply = op1.supply

* LEVEL, SUPPLY AND OFFSET AT CODE 32
op
let level = 0.5*(v(outt) + v(outr))
let diff_32 = v(outt) - v(outr)
let pad_current = (v(outt) + v(outr))/50
let chain_current = -i(vsup) - pad_current
echo "fit_result level $&level"
echo "fit_result diff_32 $&diff_32"
echo "fit_result supply_current $&chain_current"

* TRIM ENDS
setplot const
let code = 0
source @ROOT@/benches/set_code.ctl
op
let diff_0 = v(outt) - v(outr)
echo "fit_result diff_0 $&diff_0"
setplot const
let code = 63
source @ROOT@/benches/set_code.ctl
op
let diff_63 = v(outt) - v(outr)
echo "fit_result diff_63 $&diff_63"
setplot const
let code = 32
source @ROOT@/benches/set_code.ctl

* GAIN AND POLES
ac dec 20 1meg 50g
let magnitude = mag(v(outt) - v(outr))
wrdata ac.txt magnitude
ac lin 1 @MIDBAND@ @MIDBAND@
let midband_gain = mag(v(outt) - v(outr))
echo "fit_result midband_gain $&midband_gain"

* OUTPUT RESISTANCE
alter @vtap[acmag] = 0
alter @iprobe[acmag] = 1
ac lin 1 @MIDBAND@ @MIDBAND@
let pad_impedance = mag(v(outt))
echo "fit_result pad_impedance $&pad_impedance"
alter @iprobe[acmag] = 0
alter @vtap[acmag] = 1

* NOISE
* The whole chain first, as the noise bench reads it, then with the pad
* resistors silent for the fit, because the model drives pad loads that make
* their own noise.
noise v(outt, outr) vtap dec 40 1meg 2g
echo "fit_result noise_total $&inoise_total"
alter @r.xloadt.rload[noisy] = 0
alter @r.xloadr.rload[noisy] = 0
noise v(outt, outr) vtap dec 10 1k 2g
setplot previous
wrdata noise.txt inoise_spectrum
alter @r.xloadt.rload[noisy] = 1
alter @r.xloadr.rload[noisy] = 1

* ONE-BRANCH DC TRANSFER
dc vtap -0.1 0.1 0.005
let transfer = v(outt) - v(outr)
wrdata transfer.txt transfer
.endc
.end
}]
run_deck $folder $deck
set results [read_results [file join $folder run.log] \
    {level diff_32 supply_current diff_0 diff_63 midband_gain pad_impedance noise_total}]

# TRANSISTOR TRANSIENT RUNS
set folder [file join $work transistor_tones]
set deck [chain_deck $root "proberail model fit, tones on TAP through the transistors at $corner" \
    [list $header $netlist [stdcell_netlist] [file join $root benches chain_static.spice]] \
    [tone_sources]]
append deck [control_block "[sweep_control $amplitudes $tone $tone_settle $tone_window][two_tone_control \
    $two_tone_amplitude $two_tone_low $two_tone_high $two_tone_settle $two_tone_window]"]
run_deck $folder $deck

set transistor_gains [tone_gains $folder $amplitudes $tone $tone_settle $tone_window]
set p1db [compression_point $amplitudes $transistor_gains]
set im2_transistor [two_tone_dbc $folder $two_tone_low $two_tone_high $two_tone_settle $two_tone_window]

# PARAMETERS
set table [read_table [file join $work transistor_static ac.txt] {frequency magnitude}]
lassign [fit_two_poles [dict get $table frequency] [dict get $table magnitude]] gain fp1 fp2

set table [read_table [file join $work transistor_static noise.txt] {frequency inoise_spectrum}]
lassign [fit_noise [dict get $table frequency] [dict get $table inoise_spectrum] 1e3 100e6] noise_white noise_corner

# Offset and step are referred to the input through the DC gain of the transfer.
set table [read_table [file join $work transistor_static transfer.txt] {v-sweep transfer}]
lassign [fit_polynomial [dict get $table v-sweep] [dict get $table transfer] 4 0.1] a0 a1 a2
if {$a1 <= 0} {
    error "model bench: DC gain $a1 is not positive"
}
lassign [fit_compression $p1db [expr {$a2/$a1}]] compression_scale even_order

set input_offset [expr {[dict get $results diff_32]/$a1}]
set step [expr {([dict get $results diff_63] - [dict get $results diff_0])/63/$a1}]

set pad_impedance [dict get $results pad_impedance]
if {$pad_impedance >= 50 || $pad_impedance <= 0} {
    error "model bench: pad impedance $pad_impedance ohm leaves no output resistance"
}
set rout [expr {1.0/(1.0/$pad_impedance - 1.0/50)}]

set parameters [dict create \
    gain $gain fp1 $fp1 fp2 $fp2 input_offset $input_offset step $step \
    noise_white $noise_white noise_corner $noise_corner \
    compression_scale $compression_scale even_order $even_order \
    level [dict get $results level] rout $rout \
    supply_current [dict get $results supply_current]]
set handle [open [file join $work proberail_chain.model] w]
puts $handle [model_card chain_fit $parameters]
close $handle

# MODEL RUNS
set folder [file join $work model_runs]
set deck [model_deck $root "proberail model at $corner, small-signal and tones" \
    [list $header [file join $root benches pad_load.spice]] $parameters [tone_sources]]
append deck [control_block "[string map [list @MIDBAND@ $midband] {
op
alter @vtone1[acmag] = 1
ac lin 1 @MIDBAND@ @MIDBAND@
let midband_gain = mag(v(outt) - v(outr))
echo "fit_result midband_gain $&midband_gain"
noise v(outt, outr) vtone1 dec 40 1meg 2g
echo "fit_result noise_total $&inoise_total"
alter @vtone1[acmag] = 0
}][sweep_control $amplitudes $tone $tone_settle $tone_window][two_tone_control \
    $two_tone_amplitude $two_tone_low $two_tone_high $two_tone_settle $two_tone_window]"]
run_deck $folder $deck
set model_results [read_results [file join $folder run.log] {midband_gain noise_total}]
set model_gains [tone_gains $folder $amplitudes $tone $tone_settle $tone_window]
set p1db_model [compression_point $amplitudes $model_gains]
set im2_model [two_tone_dbc $folder $two_tone_low $two_tone_high $two_tone_settle $two_tone_window]

# FIGURES
# Every "name = value" line on stdout is read as a figure, so nothing else
# is printed there.
set gain_transistor_db [expr {20*log10([dict get $results midband_gain])}]
set gain_model_db [expr {20*log10([dict get $model_results midband_gain])}]
set figures [list \
    gain_db [expr {20*log10($gain)}] \
    fp1_ghz [expr {$fp1/1e9}] \
    fp2_ghz [expr {$fp2/1e9}] \
    input_offset_mv [expr {$input_offset*1e3}] \
    step_mv [expr {$step*1e3}] \
    noise_white_nv [expr {$noise_white*1e9}] \
    noise_corner_mhz [expr {$noise_corner/1e6}] \
    p1db_mv [expr {$p1db*1e3}] \
    compression_scale_mv [expr {$compression_scale*1e3}] \
    even_order $even_order \
    level_mv [expr {[dict get $results level]*1e3}] \
    rout_ohm $rout \
    supply_current_ma [expr {[dict get $results supply_current]*1e3}] \
    gain_transistor_db $gain_transistor_db \
    gain_model_db $gain_model_db \
    gain_error_db [expr {abs($gain_model_db - $gain_transistor_db)}] \
    noise_transistor_uv [expr {[dict get $results noise_total]*1e6}] \
    noise_model_uv [expr {[dict get $model_results noise_total]*1e6}] \
    p1db_model_mv [expr {$p1db_model*1e3}] \
    im2_transistor_dbc $im2_transistor \
    im2_model_dbc $im2_model]
foreach {name value} $figures {
    require_numbers $name [list $value] 1
    puts [format "%s = %.6g" $name $value]
}
