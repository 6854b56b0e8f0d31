# SIMULATOR SET-UP
proc pdk_file {args} {
    set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set path [file join $pdk_root ihp-sg13g2 {*}$args]
    if {![file exists $path]} {
        error "pdk_file: $path does not exist"
    }
    return $path
}

proc stdcell_netlist {} {
    return [pdk_file libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
}

proc model_library {root} {
    set path [file join $root build model proberail.osdi]
    if {![file exists $path]} {
        error "model_library: $path does not exist, run make first"
    }
    return $path
}

# The kit's MOS models and the chain model are OSDI libraries, which ngspice
# loads from .spiceinit in the folder that it starts in.
proc spiceinit {root} {
    set lines {"set num_threads=1" "set ng_nomodcheck"}
    foreach library {psp103 psp103_nqs r3_cmc mosvar} {
        lappend lines "osdi [pdk_file libs.tech ngspice osdi $library.osdi]"
    }
    lappend lines "osdi [model_library $root]"
    return "[join $lines \n]\n"
}

# DECKS
# Project files are copied in with every .include $ROOT/... expanded in
# place, as ngspice knows no $ROOT; other files are included by path.
proc inline_file {root path} {
    if {![file exists $path]} {
        error "inline_file: $path does not exist"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.include\s+\$ROOT/(\S+)\s*$} $line -> relative]} {
            lappend lines [inline_file $root [file join $root $relative]]
        } else {
            lappend lines [string map [list {$ROOT} $root] $line]
        }
    }
    return [join $lines \n]
}

proc include_files {root files} {
    set text ""
    foreach path $files {
        set path [file normalize $path]
        if {[string first "$root/" $path] == 0} {
            append text "* [string range $path [string length $root/] end]\n"
            append text "[inline_file $root $path]\n"
        } else {
            if {![file exists $path]} {
                error "include_files: $path does not exist"
            }
            append text ".include $path\n"
        }
    }
    return $text
}

proc chain_deck {root title files body} {
    return "$title\n[include_files $root $files]\n$body\n"
}

# The model of the chain at code 32 in place of the transistors, with the
# same pad loads, as a deck with the given parameters.
proc model_deck {root title files parameters body} {
    set text "$title\n[include_files $root $files]\n"
    append text "[model_card chain_fit $parameters]\n"
    append text "[inline_file $root [file join $root benches model model_static.spice]]\n"
    append text "$body\n"
    return $text
}

# With no parameters the model keeps the defaults of its source, the tt fit.
proc model_card {name parameters} {
    set fields {}
    dict for {key value} $parameters {
        lappend fields [format "%s=%.6g" $key $value]
    }
    return [string trimright ".model $name proberail_chain [join $fields { }]"]
}

# A parameter default of the model source, from its line
# "parameter real NAME = VALUE".
proc model_default {root name} {
    set handle [open [file join $root model proberail.va]]
    set text [read $handle]
    close $handle
    set matches [regexp -all -inline -line "^\\s*parameter\\s+real\\s+$name\\s*=\\s*(\[-+0-9.eE\]+)" $text]
    if {[llength $matches] != 2 || ![is_finite [lindex $matches 1]]} {
        error "model_default: no single default of $name in model/proberail.va"
    }
    return [lindex $matches 1]
}

# RUNS
# Writes the deck into its own folder and runs ngspice there. An exit code,
# an error line or an aborted analysis fails the run.
proc run_deck {folder deck} {
    global root
    file delete -force $folder
    file mkdir $folder
    set handle [open [file join $folder .spiceinit] w]
    puts -nonewline $handle [spiceinit $root]
    close $handle
    set handle [open [file join $folder run.sp] w]
    puts -nonewline $handle $deck
    close $handle

    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b run.sp > run.log 2>@1} message]
    cd $here
    set handle [open [file join $folder run.log]]
    set log [read $handle]
    close $handle
    if {$failed} {
        error "run_deck: ngspice failed in $folder: $message"
    }
    if {[regexp -nocase -line {^\s*error.*$|^.*simulation\(s\) aborted.*$|^.*timestep too small.*$|^.*no such vector.*$|^.*is not available.*$} $log line]} {
        error "run_deck: $folder/run.log: [string trim $line]"
    }
}

# Values that a deck echoes as "fit_result NAME VALUE". Each name must be
# there exactly once with a finite number.
proc read_results {log names} {
    set handle [open $log]
    set text [read $handle]
    close $handle
    set results {}
    foreach name $names {
        set matches [regexp -all -inline -line "^fit_result $name\\s+(\\S*)\\s*$" $text]
        if {[llength $matches] != 2} {
            error "read_results: $log holds [expr {[llength $matches]/2}] values of $name"
        }
        set value [lindex $matches 1]
        if {![is_finite $value]} {
            error "read_results: $name is '$value' in $log"
        }
        dict set results $name $value
    }
    return $results
}

# TONES
# Two sine sources in series on TAP through 25 ohm, REF held.
proc tone_sources {} {
    return {
* TONES ON TAP THROUGH 25 OHM, REF HELD
vtone1 TAP_S TONE_MID dc 0 sin(0 0 100meg) ac 0
vtone2 TONE_MID 0 dc 0 sin(0 0 120meg)
rtap TAP_S TAP 25
vref REF_S 0 0
rref REF_S REF 25
}
}

# Control lines of an amplitude sweep of the first tone and of a two-tone
# run. Each record is linearized to the 10 ps step and written as
# tone_N.txt or two_tone.txt.
proc sweep_control {amplitudes tone settle window} {
    set text "\n* AMPLITUDE SWEEP AT [format %g [expr {$tone/1e6}]] MHz\n"
    set index 0
    foreach amplitude $amplitudes {
        append text "alter @vtone1\[sin\] = \[ 0 $amplitude $tone \]\n"
        append text "alter @vtone2\[sin\] = \[ 0 0 $tone \]\n"
        append text "tran 10p [expr {$settle + $window}] 0 10p\n"
        append text "let tone_signal = v(outt) - v(outr)\n"
        append text "linearize tone_signal\n"
        append text "wrdata tone_$index.txt tone_signal\n"
        incr index
    }
    return $text
}

proc two_tone_control {amplitude low high settle window} {
    set text "\n* TWO TONES\n"
    append text "alter @vtone1\[sin\] = \[ 0 $amplitude $low \]\n"
    append text "alter @vtone2\[sin\] = \[ 0 $amplitude $high \]\n"
    append text "tran 10p [expr {$settle + $window}] 0 10p\n"
    append text "let tone_signal = v(outt) - v(outr)\n"
    append text "linearize tone_signal\n"
    append text "wrdata two_tone.txt tone_signal\n"
    return $text
}

# A control block that writes tables with one scale column and a header.
proc control_block {lines} {
    return ".control\nset wr_singlescale\nset wr_vecnames\n$lines\n.endc\n.end\n"
}

# Samples of a record from start to stop, both included.
proc record_window {path start stop} {
    set table [read_table $path {time tone_signal}]
    set times {}
    set values {}
    set interval [expr {[lindex [dict get $table time] 1] - [lindex [dict get $table time] 0]}]
    set tolerance [expr {1e-3*$interval}]
    foreach time [dict get $table time] value [dict get $table tone_signal] {
        if {$time >= $start - $tolerance && $time <= $stop + $tolerance} {
            lappend times $time
            lappend values $value
        }
    }
    if {[lindex $times end] < $stop - $tolerance} {
        error "record_window: $path ends at [lindex $times end] s, before $stop s"
    }
    return [list $times $values]
}

proc tone_gains {folder amplitudes tone settle window} {
    set gains {}
    set index 0
    foreach amplitude $amplitudes {
        lassign [record_window [file join $folder tone_$index.txt] $settle [expr {$settle + $window}]] times values
        lappend gains [expr {[tone_amplitude $times $values $tone]/$amplitude}]
        incr index
    }
    return $gains
}

proc two_tone_dbc {folder low high settle window} {
    lassign [record_window [file join $folder two_tone.txt] $settle [expr {$settle + $window}]] times values
    return [second_order_dbc $times $values $low $high]
}

# SIGNOFF SETTINGS
# The run folder, corner, header and netlist that signoff hands a command.
proc signoff_settings {who} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$who: $name is not set"
        }
    }
    return [list $::env(SIGNOFF_DIR) $::env(SIGNOFF_CORNER) $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST)]
}

# TOP-LEVEL ESTIMATES
# Instance lines of the kit's wire and n-well estimates (cparasitic,
# Rparasitic, ddnwpsub) in the subcircuit proberail of the top level whose
# nodes are all among nets, so that a block run carries the loads that the
# top level puts on its nets.
proc top_level_estimates {path nets {subcircuit proberail}} {
    if {![file exists $path]} {
        error "top_level_estimates: $path does not exist"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text " " text

    set inside 0
    set found 0
    set lines {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $fields 0]]
        if {$keyword eq ".subckt" && [string equal -nocase [lindex $fields 1] $subcircuit]} {
            set inside 1
            set found 1
            continue
        }
        if {$keyword eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || ![string match -nocase x* $keyword]} {
            continue
        }
        set model_index -1
        foreach model {cparasitic rparasitic ddnwpsub} {
            set index [lsearch -exact [string tolower $fields] $model]
            if {$index > 0} {
                set model_index $index
            }
        }
        if {$model_index < 0} {
            continue
        }
        set nodes [lrange $fields 1 [expr {$model_index - 1}]]
        if {[llength $nodes] != 2} {
            error "top_level_estimates: [lindex $fields 0] in $path has [llength $nodes] nodes"
        }
        set held 1
        foreach node $nodes {
            if {[lsearch -exact -nocase $nets $node] < 0} {
                set held 0
            }
        }
        if {$held} {
            lappend lines [join $fields " "]
        }
    }
    if {!$found} {
        error "top_level_estimates: $path has no subcircuit $subcircuit"
    }
    return $lines
}
