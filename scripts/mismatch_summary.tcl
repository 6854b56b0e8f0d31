#!/usr/bin/env tclsh
# Usage: tclsh scripts/mismatch_summary.tcl RUN_FOLDER
# RUN_FOLDER holds one folder CORNER_sample_SEED for each run of the offset
# bench, each with the run.log that ngspice wrote. The table goes to stdout.

# FIGURES OF ONE RUN
proc readSample {folder} {
    set log [file join $folder run.log]
    if {![file exists $log]} {
        error "no run.log in $folder"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle

    set figures {}
    foreach name {offset_mv raw_offset_mv code_a code_b range} {
        # The measure and the print of one figure both give a line; they must agree.
        set matches [regexp -all -inline -line "^$name\\s*=\\s*(\\S+)\\s*\$" $text]
        if {[llength $matches] == 0} {
            error "$log: no line '$name = value'"
        }
        set value {}
        foreach {line found} $matches {
            if {![string is double -strict $found] || [string match -nocase *n* $found]} {
                error "$log: $name is not a number: $found"
            }
            if {$value ne {} && abs($found - $value) > 1e-6 * max(1.0, abs($value))} {
                error "$log: $name reads both $value and $found"
            }
            set value $found
        }
        dict set figures $name $value
    }
    return $figures
}

# STATISTICS
proc mean {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

proc sigma {values} {
    if {[llength $values] < 2} {
        error "a sigma needs two samples or more"
    }
    set average [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $average) ** 2}]
    }
    return [expr {sqrt($sum / ([llength $values] - 1))}]
}

# Largest magnitude, with its sign
proc worst {values} {
    set result [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($result)} {
            set result $value
        }
    }
    return $result
}

proc minimum {values} {
    return [tcl::mathfunc::min {*}$values]
}

proc maximum {values} {
    return [tcl::mathfunc::max {*}$values]
}

# ONE CORNER
proc summarise {samples} {
    foreach name {offset_mv raw_offset_mv code_a code_b range} {
        set column($name) {}
    }
    foreach figures $samples {
        foreach name [array names column] {
            lappend column($name) [dict get $figures $name]
        }
    }
    # The two searches differ by the comparator's offset over the step. The
    # bound on A - B for the offset rows is the mean and five sigma of that
    # spread, widened by two codes because noise moves each search by about
    # one code. Five, not four, because the comparator's offset has a longer
    # tail than a sample of 30 shows (doc/mismatch.rst).
    set differences {}
    foreach a $column(code_a) b $column(code_b) {
        lappend differences [expr {$a - $b}]
    }
    set difference_mean [mean $differences]
    set difference_sigma [sigma $differences]

    set ranges 0
    foreach flag $column(range) {
        if {$flag > 0.5} {
            incr ranges
        }
    }
    return [dict create \
        samples [llength $samples] \
        raw_sigma_mv [sigma $column(raw_offset_mv)] \
        raw_worst_mv [worst $column(raw_offset_mv)] \
        code_a_min [minimum $column(code_a)] \
        code_a_max [maximum $column(code_a)] \
        code_b_min [minimum $column(code_b)] \
        code_b_max [maximum $column(code_b)] \
        range_flags $ranges \
        difference_mean $difference_mean \
        difference_sigma $difference_sigma \
        difference_min [minimum $differences] \
        difference_max [maximum $differences] \
        difference_low [expr {int(floor($difference_mean - 5*$difference_sigma - 2))}] \
        difference_high [expr {int(ceil($difference_mean + 5*$difference_sigma + 2))}] \
        mean_mv [mean $column(offset_mv)] \
        sigma_mv [sigma $column(offset_mv)] \
        worst_mv [worst $column(offset_mv)]]
}

# WHOLE RUN
proc summariseRun {folder} {
    set corners {}
    foreach sample [lsort -dictionary [glob -nocomplain -type d -directory $folder *]] {
        if {![regexp {^(.+)_sample_(\d+)$} [file tail $sample] -> corner seed]} {
            error "unexpected folder $sample"
        }
        dict lappend corners $corner [readSample $sample]
    }
    if {[dict size $corners] == 0} {
        error "no sample folder in $folder"
    }
    set result {}
    dict for {corner samples} $corners {
        dict set result $corner [summarise $samples]
    }
    return $result
}

proc table {summary} {
    set lines {}
    lappend lines "| Corner | Samples | Raw sigma (mV) | Raw worst (mV) | code_a | code_b | RANGE | Mean (mV) | Sigma (mV) | Worst (mV) | A - B | A - B mean | A - B sigma | A - B bound |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    dict for {corner figures} $summary {
        dict with figures {
            lappend lines [format "| %s | %d | %.2f | %+.2f | %d to %d | %d to %d | %d | %+.2f | %.2f | %+.2f | %d to %d | %+.2f | %.2f | %d to %d |" \
                $corner $samples $raw_sigma_mv $raw_worst_mv \
                [expr {int($code_a_min)}] [expr {int($code_a_max)}] \
                [expr {int($code_b_min)}] [expr {int($code_b_max)}] \
                $range_flags $mean_mv $sigma_mv $worst_mv \
                [expr {int($difference_min)}] [expr {int($difference_max)}] \
                $difference_mean $difference_sigma $difference_low $difference_high]
        }
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh scripts/mismatch_summary.tcl RUN_FOLDER"
        exit 2
    }
    puts [table [summariseRun [lindex $argv 0]]]
}
