set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root benches logic readers.tcl]

# RUN FOLDER
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work $env(SIGNOFF_DIR)
} else {
    set work [file join $root build logic]
}
file mkdir $work

# Compiles and runs one testbench around the RTL, and keeps its log.
proc simulate {root work name plusargs} {
    set binary [file join $work $name.vvp]
    set sources [list [file join $root rtl cal_ctrl.sv] [file join $root rtl cal_ctrl_select.sv] [file join $root benches logic $name.sv]]
    if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -o $binary {*}$sources 2>@1} output]} {
        error "iverilog failed on $name:\n$output"
    }
    set failed [catch {exec vvp -n $binary {*}$plusargs 2>@1} output]
    set log [open [file join $work $name.log] w]
    puts $log $output
    close $log
    if {$failed} {
        error "vvp failed on $name:\n$output"
    }
    return $output
}

if {[catch {
    # MODEL PARAMETERS
    set model [file join $root model proberail.va]
    set gain [modelParameter $model proberail_chain gain]
    set step [modelParameter $model proberail_chain step]
    set offset [modelParameter $model proberail_comparator offset]
    if {$gain <= 0 || $step <= 0} {
        error "the model's gain ($gain) and step ($step) must both be positive"
    }

    # SELF-CHECKING BENCH
    set output [simulate $root $work cal_ctrl_tb \
        [list +gain=$gain +step=$step +comparator_offset=$offset]]
    set cases [benchCount $output cases]
    set failures [benchCount $output failures]
    if {$cases == 0} {
        error "the self-checking bench ran no case"
    }
    foreach line [regexp -all -inline -line {^FAIL .*$} $output] {
        puts $line
    }

    # RESET TEST
    set output [simulate $root $work cal_ctrl_reset_tb {}]
    set samples [benchCount $output samples]
    set unknowns [benchCount $output unknowns]
    if {$samples == 0} {
        error "the reset test sampled no output"
    }
    foreach line [regexp -all -inline -line {^UNKNOWN .*$} $output] {
        puts $line
    }
} message]} {
    puts stderr "logic bench: $message"
    exit 1
}

puts "model: gain $gain, step $step V, comparator offset $offset V"
puts "self-checking bench: $cases cases; reset test: $samples samples"
puts "failures = $failures"
puts "unknowns = $unknowns"
