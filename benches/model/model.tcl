set script_dir [file dirname [file normalize [info script]]]
source [file join $script_dir fit.tcl]
source [file join $script_dir decks.tcl]

# SETTINGS
set root [pwd]
lassign [signoff_settings "model bench"] work corner header netlist
set top_level [file join $root spice proberail.spice]
set top_wires [file join $root spice wire_estimates.spice]

# Pad mode has the 50 ohm probe on each output; mux mode opens the pad and
# switches in the termination.
set modes {pad mux}
set mux_value [dict create pad 0 mux 1]
set load [dict create pad 50 mux 1e6]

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

# The DC transfers reach the largest tone, and their 1 dB point is searched
# on a finer grid than the tones.
set transfer_span 0.8
set transfer_amplitudes {}
for {set i 1} {$i <= 80} {incr i} {
    lappend transfer_amplitudes [expr {0.01*$i}]
}

set tap_sources {
* TAP DRIVEN THROUGH 25 OHM, REF HELD
vtap TAP_S 0 dc 0 ac 1
rtap TAP_S TAP 25
vref REF_S 0 0
rref REF_S REF 25
}

# SENSE PAIR RUNS
# The sense pair with the input switches in front, the bias, the trim DAC
# and both buffers into their loads, with the top level's estimates on
# those nets. Pad mode gives the sense stage; mux mode only its supply
# current.
set sense_nets {VDD VSS TAP REF G1 G2 CAL_BUF CAL_N REF_ON REF_SHUNT VBP NB S1 S2 OUTT_PIN OUTR_PIN OUTT OUTR MUX_BUF}
set sense_estimates [join [concat [top_level_estimates $top_level $sense_nets] \
    [top_level_estimates $top_wires $sense_nets block_wires]] \n]
foreach mode $modes {
    set body ".param mux=[dict get $mux_value $mode]\n$sense_estimates\n$tap_sources"
    set control [string map [list @LOAD@ [dict get $load $mode]] {
op
let supply = v(vdd)
setplot const
let supply = op1.supply

* LEVELS AND SUPPLY AT CODE 32
op
let sense_level = 0.5*(v(s1) + v(s2))
let diff_32 = v(s1) - v(s2)
let load_current = (v(outt) + v(outr))/@LOAD@
let core_current = -i(vsup) - load_current
echo "fit_result sense_level $&sense_level"
echo "fit_result diff_32 $&diff_32"
echo "fit_result supply_current $&core_current"
}]
    if {$mode eq "pad"} {
        append control "\n* TRIM ENDS\nsetplot const\nlet code = 0\nsource $root/benches/set_code.ctl\nop\n"
        append control "let diff_0 = v(s1) - v(s2)\necho \"fit_result diff_0 \$&diff_0\"\n"
        append control "setplot const\nlet code = 63\nsource $root/benches/set_code.ctl\nop\n"
        append control "let diff_63 = v(s1) - v(s2)\necho \"fit_result diff_63 \$&diff_63\"\n"
        append control "setplot const\nlet code = 32\nsource $root/benches/set_code.ctl\n"
        append control [string map [list @SPAN@ $transfer_span] {
* RESPONSE
ac dec 20 1meg 100g
let magnitude = mag(v(s1) - v(s2))
wrdata sense_ac.txt magnitude

* NOISE
* The pad resistors are silent, because the model's own pad loads make
* their noise.
alter @r.xloadt.rload[noisy] = 0
alter @r.xloadr.rload[noisy] = 0
noise v(s1, s2) vtap dec 10 1k 2g
setplot previous
wrdata sense_noise.txt onoise_spectrum inoise_spectrum

* DC TRANSFER, TAP ALONE
dc vtap -@SPAN@ @SPAN@ 0.005
let first = v(s1)
let second = v(s2)
wrdata sense_transfer.txt first second
}]
    }
    set folder [file join $work sense_$mode]
    run_deck $folder "[chain_deck $root "proberail model fit, sense pair in $mode mode at $corner" \
        [list $header $netlist [stdcell_netlist] [file join $root benches model sense_block.spice]] $body][control_block $control]"
    set names {sense_level diff_32 supply_current}
    if {$mode eq "pad"} {
        lappend names diff_0 diff_63
    }
    dict set sense $mode [read_results [file join $folder run.log] $names]
}

set table [read_table [file join $work sense_pad sense_transfer.txt] {v-sweep first second}]
set sense_inputs [dict get $table v-sweep]
set sense_first [dict get $table first]
set sense_second [dict get $table second]
set sense_low [::tcl::mathfunc::min {*}$sense_first {*}$sense_second]
set sense_high [::tcl::mathfunc::max {*}$sense_first {*}$sense_second]

# BUFFER RUNS
# One buffer driven at the sense pair's output level, into the mode's load
# through the output path estimate.
set buffer_nets {VDD VSS S1 OUTT_PIN OUTT MUX_BUF}
set buffer_estimates [join [concat [top_level_estimates $top_level $buffer_nets] \
    [top_level_estimates $top_wires $buffer_nets block_wires]] \n]
foreach mode $modes {
    set level [dict get $sense $mode sense_level]
    set body ".param mux=[dict get $mux_value $mode]\n.param level=$level\n$buffer_estimates\n"
    append body "\n* TEST CURRENT INTO OUTT\niprobe VSS OUTT dc 0 ac 0\n"
    set control [string map [list @MIDBAND@ $midband] {
op
echo "fit_result level $&v(outt)"

* RESPONSE AND OUTPUT RESISTANCE
ac dec 20 1meg 100g
let magnitude = mag(v(outt))
wrdata buffer_ac.txt magnitude
alter @vin[acmag] = 0
alter @iprobe[acmag] = 1
ac lin 1 @MIDBAND@ @MIDBAND@
let impedance = mag(v(outt))
echo "fit_result impedance $&impedance"
alter @iprobe[acmag] = 0
alter @vin[acmag] = 1
}]
    if {$mode eq "pad"} {
        set low [format %.3f [expr {floor(($sense_low - 0.05)*100)/100.0}]]
        set high [format %.3f [expr {ceil(($sense_high + 0.05)*100)/100.0}]]
        append control [string map [list @LOW@ $low @HIGH@ $high] {
* NOISE
alter @r.xloadt.rload[noisy] = 0
noise v(outt) vin dec 10 1k 2g
setplot previous
wrdata buffer_noise.txt inoise_spectrum

* DC TRANSFER
dc vin @LOW@ @HIGH@ 0.005
let output = v(outt)
wrdata buffer_transfer.txt output
}]
    }
    set folder [file join $work buffer_$mode]
    run_deck $folder "[chain_deck $root "proberail model fit, output buffer in $mode mode at $corner" \
        [list $header $netlist [stdcell_netlist] [file join $root benches model buffer_block.spice]] $body][control_block $control]"
    dict set buffer $mode [read_results [file join $folder run.log] {level impedance}]
}

# PARAMETERS
set table [read_table [file join $work sense_pad sense_ac.txt] {frequency magnitude}]
lassign [fit_one_pole [dict get $table frequency] [dict get $table magnitude]] sense_gain sense_pole

# Offset and step are referred to the input through the DC slope of the
# sense pair's transfer; the two buffers are equal and add no offset.
lassign [fit_polynomial $sense_inputs [lmap first $sense_first second $sense_second {expr {$first - $second}}] 4 0.1] \
    sense_offset sense_slope
if {$sense_slope <= 0} {
    error "model bench: DC gain $sense_slope of the sense pair is not positive"
}
set input_offset [expr {[dict get $sense pad diff_32]/$sense_slope}]
set step [expr {([dict get $sense pad diff_63] - [dict get $sense pad diff_0])/63/$sense_slope}]

foreach mode $modes {
    set table [read_table [file join $work buffer_$mode buffer_ac.txt] {frequency magnitude}]
    lassign [fit_one_pole [dict get $table frequency] [dict get $table magnitude]] buffer_gain pole
    set impedance [dict get $buffer $mode impedance]
    set resistance [dict get $load $mode]
    if {$impedance >= $resistance || $impedance <= 0} {
        error "model bench: output impedance $impedance ohm in $mode mode leaves no output resistance"
    }
    dict set stage $mode gain [expr {$sense_gain*$buffer_gain}]
    dict set stage $mode buffer_gain $buffer_gain
    dict set stage $mode output_pole $pole
    dict set stage $mode level [dict get $buffer $mode level]
    dict set stage $mode rout [expr {1.0/(1.0/$impedance - 1.0/$resistance)}]
    dict set stage $mode supply_current [dict get $sense $mode supply_current]
}

set sense_noise [read_table [file join $work sense_pad sense_noise.txt] {frequency onoise_spectrum inoise_spectrum}]
set buffer_noise [read_table [file join $work buffer_pad buffer_noise.txt] {frequency inoise_spectrum}]
set densities [refer_noise [dict get $sense_noise frequency] [dict get $sense_noise onoise_spectrum] \
    [dict get $sense_noise inoise_spectrum] [dict get $buffer_noise frequency] [dict get $buffer_noise inoise_spectrum]]
lassign [fit_noise [dict get $sense_noise frequency] $densities 1e3 100e6] noise_white noise_corner

# Compression and the second-order term from the two transfers composed.
set table [read_table [file join $work buffer_pad buffer_transfer.txt] {v-sweep output}]
set composed [compose_transfer $sense_first $sense_second [dict get $table v-sweep] [dict get $table output]]
lassign [fit_polynomial $sense_inputs $composed 4 0.1] a0 a1 a2
if {$a1 <= 0} {
    error "model bench: DC gain $a1 of the composed transfer is not positive"
}
set p1db_blocks [transfer_p1db $sense_inputs $composed $transfer_amplitudes]
lassign [fit_compression $p1db_blocks [expr {$a2/$a1}]] compression_scale even_order

set parameters [dict create \
    gain [dict get $stage pad gain] gain_mux [dict get $stage mux gain] \
    sense_pole $sense_pole \
    output_pole [dict get $stage pad output_pole] output_pole_mux [dict get $stage mux output_pole] \
    input_offset $input_offset step $step noise_white $noise_white noise_corner $noise_corner \
    compression_scale $compression_scale even_order $even_order \
    level [dict get $stage pad level] level_mux [dict get $stage mux level] \
    rout [dict get $stage pad rout] rout_mux [dict get $stage mux rout] \
    supply_current [dict get $stage pad supply_current] supply_current_mux [dict get $stage mux supply_current]]
set handle [open [file join $work proberail_chain.model] w]
puts $handle [model_card chain_fit $parameters]
close $handle

# WHOLE CHAIN AND MODEL, EACH MODE
# The same small-signal run on the extracted chain and on the model: gain
# at midband and the response for the -3 dB bandwidth. Pad mode adds the
# noise of the whole chain as the noise bench reads it.
foreach mode $modes {
    set control [string map [list @MIDBAND@ $midband] {
op
ac dec 20 1meg 50g
let magnitude = mag(v(outt) - v(outr))
wrdata response.txt magnitude
ac lin 1 @MIDBAND@ @MIDBAND@
let midband_gain = mag(v(outt) - v(outr))
echo "fit_result midband_gain $&midband_gain"
}]
    if {$mode eq "pad"} {
        append control {
noise v(outt, outr) vtap dec 40 1meg 2g
echo "fit_result noise_total $&inoise_total"
}
    }
    set body ".param mux=[dict get $mux_value $mode]\n$tap_sources"
    set folder [file join $work chain_$mode]
    run_deck $folder "[chain_deck $root "proberail model check, whole chain in $mode mode at $corner" \
        [list $header $netlist [stdcell_netlist] [file join $root benches chain_static.spice]] $body][control_block $control]"
    set folder [file join $work model_$mode]
    run_deck $folder "[model_deck $root "proberail model check, model in $mode mode at $corner" \
        [list $header [file join $root benches pad_load.spice]] $parameters $body][control_block $control]"

    set names [expr {$mode eq "pad" ? {midband_gain noise_total} : {midband_gain}}]
    foreach source {chain model} {
        set folder [file join $work ${source}_$mode]
        set results [read_results [file join $folder run.log] $names]
        set table [read_table [file join $folder response.txt] {frequency magnitude}]
        dict set results f3db [bandwidth [dict get $table frequency] [dict get $table magnitude] $midband]
        dict set check $mode $source $results
    }
}

# TONES, PAD MODE
set body ".param mux=0\n[tone_sources]"
set tones "[sweep_control $amplitudes $tone $tone_settle $tone_window][two_tone_control \
    $two_tone_amplitude $two_tone_low $two_tone_high $two_tone_settle $two_tone_window]"
set folder [file join $work chain_tones]
run_deck $folder "[chain_deck $root "proberail model check, tones on TAP through the whole chain at $corner" \
    [list $header $netlist [stdcell_netlist] [file join $root benches chain_static.spice]] $body][control_block $tones]"
set p1db [compression_point $amplitudes [tone_gains $folder $amplitudes $tone $tone_settle $tone_window]]
set im2_transistor [two_tone_dbc $folder $two_tone_low $two_tone_high $two_tone_settle $two_tone_window]
set folder [file join $work model_tones]
run_deck $folder "[model_deck $root "proberail model check, tones on TAP through the model at $corner" \
    [list $header [file join $root benches pad_load.spice]] $parameters $body][control_block $tones]"
set p1db_model [compression_point $amplitudes [tone_gains $folder $amplitudes $tone $tone_settle $tone_window]]
set im2_model [two_tone_dbc $folder $two_tone_low $two_tone_high $two_tone_settle $two_tone_window]

# FIGURES
# Every "name = value" line on stdout is read as a figure, so nothing else
# is printed there. The judged errors are printed once for each mode, pad
# mode first.
set figures [list \
    gain_db [expr {20*log10([dict get $stage pad gain])}] \
    gain_mux_db [expr {20*log10([dict get $stage mux gain])}] \
    sense_gain_db [expr {20*log10($sense_gain)}] \
    buffer_gain_db [expr {20*log10([dict get $stage pad buffer_gain])}] \
    buffer_gain_mux_db [expr {20*log10([dict get $stage mux buffer_gain])}] \
    sense_pole_ghz [expr {$sense_pole/1e9}] \
    output_pole_ghz [expr {[dict get $stage pad output_pole]/1e9}] \
    output_pole_mux_ghz [expr {[dict get $stage mux output_pole]/1e9}] \
    input_offset_mv [expr {$input_offset*1e3}] \
    step_mv [expr {$step*1e3}] \
    noise_white_nv [expr {$noise_white*1e9}] \
    noise_corner_mhz [expr {$noise_corner/1e6}] \
    p1db_blocks_mv [expr {$p1db_blocks*1e3}] \
    compression_scale_mv [expr {$compression_scale*1e3}] \
    even_order $even_order \
    level_mv [expr {[dict get $stage pad level]*1e3}] \
    level_mux_mv [expr {[dict get $stage mux level]*1e3}] \
    rout_ohm [dict get $stage pad rout] \
    rout_mux_ohm [dict get $stage mux rout] \
    supply_current_ma [expr {[dict get $stage pad supply_current]*1e3}] \
    supply_current_mux_ma [expr {[dict get $stage mux supply_current]*1e3}]]
foreach mode $modes {
    set suffix [expr {$mode eq "pad" ? "" : "_mux"}]
    set chain_db [expr {20*log10([dict get $check $mode chain midband_gain])}]
    set model_db [expr {20*log10([dict get $check $mode model midband_gain])}]
    set chain_f3db [dict get $check $mode chain f3db]
    set model_f3db [dict get $check $mode model f3db]
    lappend figures \
        gain_transistor${suffix}_db $chain_db \
        gain_model${suffix}_db $model_db \
        f3db_transistor${suffix}_ghz [expr {$chain_f3db/1e9}] \
        f3db_model${suffix}_ghz [expr {$model_f3db/1e9}]
    lappend errors \
        gain_error_db [expr {abs($model_db - $chain_db)}] \
        bandwidth_error_pct [expr {100*abs($model_f3db/$chain_f3db - 1)}]
}
lappend figures \
    noise_transistor_uv [expr {[dict get $check pad chain noise_total]*1e6}] \
    noise_model_uv [expr {[dict get $check pad model noise_total]*1e6}] \
    p1db_mv [expr {$p1db*1e3}] \
    p1db_model_mv [expr {$p1db_model*1e3}] \
    im2_transistor_dbc $im2_transistor \
    im2_model_dbc $im2_model \
    {*}$errors
foreach {name value} $figures {
    require_numbers $name [list $value] 1
    puts [format "%s = %.6g" $name $value]
}
