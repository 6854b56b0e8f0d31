set script_dir [file dirname [file normalize [info script]]]
source [file join $script_dir fit.tcl]
source [file join $script_dir decks.tcl]

# SETTINGS
set root [pwd]
lassign [signoff_settings "model records"] work corner header netlist
set records [file join $root build records]
file mkdir $records

set transistor_files [list $header $netlist [stdcell_netlist] [file join $root benches chain_static.spice]]
set model_files [list $header [file join $root benches pad_load.spice]]
set step [model_default $root step]
set comparator_offset [model_default $root offset]

proc write_columns {path names rows} {
    set handle [open $path w]
    puts $handle [join $names "  "]
    foreach row $rows {
        set fields {}
        foreach value $row {
            lappend fields [format %.6e $value]
        }
        puts $handle [join $fields "  "]
    }
    close $handle
}

# TRANSFER TO +-300 MV, TAP ALONE
set transfer_sources {
* TAP DRIVEN THROUGH 25 OHM, REF HELD
vtap TAP_S 0 dc 0
rtap TAP_S TAP 25
vref REF_S 0 0
rref REF_S REF 25
}
set transfer_control [control_block {
dc vtap -0.3 0.3 0.005
let transfer = v(outt) - v(outr)
wrdata transfer.txt transfer
}]
run_deck [file join $work transfer_transistors] \
    "[chain_deck $root "proberail transfer of the transistors at $corner" $transistor_files $transfer_sources]$transfer_control"
run_deck [file join $work transfer_model] \
    "[model_deck $root "proberail transfer of the model at $corner" $model_files {} $transfer_sources]$transfer_control"
set transistor [read_table [file join $work transfer_transistors transfer.txt] {v-sweep transfer}]
set model [read_table [file join $work transfer_model transfer.txt] {v-sweep transfer}]
set rows {}
foreach input [dict get $transistor v-sweep] transistor_out [dict get $transistor transfer] \
        model_input [dict get $model v-sweep] model_out [dict get $model transfer] {
    if {abs($input - $model_input) > 1e-9} {
        error "model records: transfer inputs differ, $input and $model_input"
    }
    lappend rows [list $input $transistor_out $model_out]
}
write_columns [file join $records transfer.dat] {input_v transistor_v model_v} $rows

# DC SHIFT AGAINST AMPLITUDE AT 100 MHZ
set amplitudes {0 0.01 0.02 0.03 0.04 0.05 0.06 0.07 0.08 0.09 0.1 0.11 0.12 0.13 0.14 0.15}
set tone 100e6
set settle 5e-9
set window 20e-9
set sweep [control_block [sweep_control $amplitudes $tone $settle $window]]
run_deck [file join $work shift_transistors] \
    "[chain_deck $root "proberail DC shift of the transistors at $corner" $transistor_files [tone_sources]]$sweep"
run_deck [file join $work shift_model] \
    "[model_deck $root "proberail DC shift of the model at $corner" $model_files {} [tone_sources]]$sweep"
set means {}
foreach source {shift_transistors shift_model} {
    set levels {}
    set index 0
    foreach amplitude $amplitudes {
        lassign [record_window [file join $work $source tone_$index.txt] $settle [expr {$settle + $window}]] times values
        lappend levels [record_mean $times $values]
        incr index
    }
    dict set means $source $levels
}
set rows {}
set transistor_rest [lindex [dict get $means shift_transistors] 0]
set model_rest [lindex [dict get $means shift_model] 0]
foreach amplitude $amplitudes transistor_level [dict get $means shift_transistors] model_level [dict get $means shift_model] {
    lappend rows [list $amplitude [expr {$transistor_level - $transistor_rest}] [expr {$model_level - $model_rest}]]
}
write_columns [file join $records dc_shift.dat] {amplitude_v transistor_shift_v model_shift_v} $rows

# LONG TWO-TONE SPECTRUM OF THE MODEL
# 2 us after 10 ns of settling, so every product of 100 and 120 MHz falls
# on a 1 MHz bin of the rectangular window.
set spectrum_control [control_block {
set specwindow=none
alter @vtone1[sin] = [ 0 0.02 100e6 ]
alter @vtone2[sin] = [ 0 0.02 120e6 ]
tran 10p 2.01u 10n 10p
let tone_signal = v(outt) - v(outr)
linearize tone_signal
spec 0 1g 1meg tone_signal
let magnitude_dbv = db(mag(tone_signal))
wrdata spectrum.txt magnitude_dbv
}]
run_deck [file join $work spectrum_model] \
    "[model_deck $root "proberail two-tone spectrum of the model at $corner" $model_files {} [tone_sources]]$spectrum_control"
set spectrum [read_table [file join $work spectrum_model spectrum.txt] {frequency magnitude_dbv}]
set rows {}
foreach frequency [dict get $spectrum frequency] magnitude [dict get $spectrum magnitude_dbv] {
    lappend rows [list $frequency $magnitude]
}
write_columns [file join $records two_tone_spectrum.dat] {frequency_hz magnitude_dbv} $rows

# CALIBRATION OVER INPUT OFFSETS
# Inside 30 steps of code 32 every search must end inside the code range
# and the residual must meet the offset limit; from 33 steps on, RANGE must
# be raised. The offsets between are recorded only.
set inside [expr {30*$step}]
set outside [expr {33*$step}]
set rows {}
set range_errors 0
set residuals {}
for {set tenths -280} {$tenths <= 280} {incr tenths 5} {
    set offset [expr {$tenths*1e-4}]
    set folder [file join $work [format "calibration_%+04d" $tenths]]
    set deck "proberail calibration of the model at $corner, input offset [expr {$tenths/10.0}] mV\n"
    append deck [include_files $root [list $header]]
    append deck ".param shift=[expr {0.5*$step}]\n"
    append deck "[model_card chain_fit [dict create input_offset $offset]]\n"
    append deck ".model comparator_fit proberail_comparator offset=$comparator_offset\n"
    append deck "[inline_file $root [file join $root benches model model_calibration.spice]]\n"
    append deck [control_block {
save v(vdd) v(outt) v(outr) v(done) v(range) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
+ v(a5) v(a4) v(a3) v(a2) v(a1) v(a0) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0)
tran 1n 1.5u
let half = 0.5*v(vdd)[0]
let vdiff = v(outt) - v(outr)
meas tran t_done when v(done)=$&half rise=1
meas tran diff_trimmed avg vdiff from=1.3u to=1.4u
meas tran diff_step avg vdiff from=1.45u to=1.5u
let gain = (diff_step - diff_trimmed)/0.01
let residual = diff_trimmed/gain
let code_vec = 32*(v(d5) gt half) + 16*(v(d4) gt half) + 8*(v(d3) gt half) + 4*(v(d2) gt half) + 2*(v(d1) gt half) + (v(d0) gt half)
let a_vec = 32*(v(a5) gt half) + 16*(v(a4) gt half) + 8*(v(a3) gt half) + 4*(v(a2) gt half) + 2*(v(a1) gt half) + (v(a0) gt half)
let b_vec = 32*(v(b5) gt half) + 16*(v(b4) gt half) + 8*(v(b3) gt half) + 4*(v(b2) gt half) + 2*(v(b1) gt half) + (v(b0) gt half)
meas tran code find code_vec at=1.35u
meas tran code_a find a_vec at=1.35u
meas tran code_b find b_vec at=1.35u
meas tran range_level find v(range) at=1.35u
let range = range_level gt half
echo "fit_result t_done $&t_done"
echo "fit_result residual $&residual"
echo "fit_result code $&code"
echo "fit_result code_a $&code_a"
echo "fit_result code_b $&code_b"
echo "fit_result range $&range"
}]
    run_deck $folder $deck
    set result [read_results [file join $folder run.log] {t_done residual code code_a code_b range}]
    dict with result {
        lappend rows [list [expr {$offset*1e3}] $code_a $code_b $code $range [expr {$residual*1e3}] [expr {$t_done*1e6}]]
        if {abs($offset) <= $inside} {
            lappend residuals [expr {$residual*1e3}]
            if {$range != 0} {
                incr range_errors
            }
        } elseif {abs($offset) >= $outside && $range == 0} {
            incr range_errors
        }
    }
}
write_columns [file join $records calibration.dat] \
    {input_offset_mv code_a code_b code range residual_mv done_us} $rows

# FIGURES
foreach residual $residuals {
    puts [format "residual_mv = %.4f" $residual]
}
puts "range_errors = $range_errors"
