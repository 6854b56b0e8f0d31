# KIT DEVICES
# Position of the node that lies in the p-substrate, among the nodes of each kit
# device that has one. A wire estimate to ground stands for the wire's capacitance
# to the substrate under it, so cparasitic is carried where one end is on ground.
set substrateNode {sg13_lv_nmos 3 sg13_hv_nmos 3 rppd 2 rhigh 2 rsil 2 ddnwpsub 1}
set wireEstimates {cparasitic}
set nodeCounts {
    sg13_lv_nmos 4 sg13_hv_nmos 4 sg13_lv_pmos 4 sg13_hv_pmos 4
    rppd 3 rhigh 3 rsil 3 ddnwpsub 2 cparasitic 2 cap_cmim 2 Rparasitic 2
}

# Physical lines, with continuation lines joined to the line they continue.
proc logicalLines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* [string trimleft $line]] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range [string trimleft $line] 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

proc words {line} {
    return [regexp -all -inline {\S+} $line]
}

# Nodes and model of an instance line: the model is the last field before the
# first parameter.
proc instanceFields {line} {
    set fields [words $line]
    set model [llength $fields]
    for {set index 1} {$index < [llength $fields]} {incr index} {
        if {[string first = [lindex $fields $index]] >= 0} {
            set model $index
            break
        }
    }
    incr model -1
    if {$model < 2} {
        error "substrate: no nodes and model in: $line"
    }
    return [list [lindex $fields 0] [lrange $fields 1 [expr {$model - 1}]] [lindex $fields $model] \
        [lrange $fields [expr {$model + 1}] end]]
}

proc subcircuitNames {text} {
    set names {}
    foreach line [logicalLines $text] {
        if {[string equal -nocase [lindex [words $line] 0] .subckt]} {
            lappend names [string tolower [lindex [words $line] 1]]
        }
    }
    return $names
}

# SUBCIRCUITS OF A LIBRARY
# Models that the text instantiates and does not define.
proc undefinedModels {text} {
    set defined [subcircuitNames $text]
    set models {}
    foreach line [logicalLines $text] {
        if {[string match -nocase x* [string trim $line]]} {
            set model [string tolower [lindex [instanceFields $line] 2]]
            if {$model ni $defined && $model ni $models} {
                lappend models $model
            }
        }
    }
    return $models
}

# The named subcircuits of a library file, each of which must be there.
proc librarySubcircuits {library names} {
    set names [string tolower $names]
    set kept {}
    set found {}
    set inside 0
    foreach line [logicalLines $library] {
        set keyword [string tolower [lindex [words $line] 0]]
        if {$keyword eq ".subckt"} {
            set inside [expr {[string tolower [lindex [words $line] 1]] in $names}]
            if {$inside} {
                lappend found [string tolower [lindex [words $line] 1]]
            }
        }
        if {$inside} {
            lappend kept $line
        }
        if {[string match .ends* $keyword]} {
            set inside 0
        }
    }
    foreach name $names {
        if {$name ni $found} {
            error "substrate: no subcircuit $name in the library"
        }
    }
    return [join $kept \n]
}

# REWRITE
# Carries every terminal in the substrate, inside the named subcircuits, from the
# ground net to the global node substrate. Lines outside them are kept as they are.
# Returns the new text and one "subcircuit instance model" entry for each
# terminal carried.
proc carrySubstrate {text cells ground substrate} {
    global substrateNode wireEstimates nodeCounts
    set cells [string tolower $cells]
    set ground [string tolower $ground]
    set defined [subcircuitNames $text]
    foreach cell $cells {
        if {$cell ni $defined} {
            error "substrate: no subcircuit $cell in the netlist"
        }
    }

    set out [list ".global $substrate"]
    set carried {}
    set current {}
    foreach line [logicalLines $text] {
        set trimmed [string trim $line]
        set keyword [string tolower [lindex [words $trimmed] 0]]
        if {[regexp -nocase {^\.(include|inc|lib)\M} $trimmed]} {
            error "substrate: an included file is out of reach of the rewrite: $trimmed"
        }
        if {[lsearch -exact [string tolower [regexp -all -inline {[^\s=(),{}]+} $trimmed]] \
                [string tolower $substrate]] >= 0 && ![string match {[*]*} $trimmed]} {
            error "substrate: the netlist already has a net $substrate: $trimmed"
        }
        if {$keyword eq ".subckt"} {
            set current [string tolower [lindex [words $trimmed] 1]]
        } elseif {[string match .ends* $keyword]} {
            set current {}
        }
        if {$current ni $cells || $trimmed eq "" || [string match {[*.]*} $trimmed]} {
            lappend out $line
            continue
        }

        set kind [string tolower [string index $trimmed 0]]
        if {$kind in {m d q j n z}} {
            error "substrate: a device that the rewrite cannot place in $current: $trimmed"
        }
        if {$kind eq "c" && $ground in [string tolower [lrange [words $trimmed] 1 2]]} {
            error "substrate: a plain capacitor to $ground in $current: $trimmed"
        }
        if {$kind ne "x"} {
            lappend out $line
            continue
        }

        lassign [instanceFields $trimmed] name nodes model parameters
        set key [string tolower $model]
        set kit [lsearch -inline -nocase [dict keys $nodeCounts] $key]
        if {$kit eq "" && $key ni $defined} {
            error "substrate: unknown device $model in $current: $trimmed"
        }
        if {$kit ne "" && [llength $nodes] != [dict get $nodeCounts $kit]} {
            error "substrate: $model takes [dict get $nodeCounts $kit] nodes, not [llength $nodes]: $trimmed"
        }
        set position -1
        if {[dict exists $substrateNode $key]} {
            set position [dict get $substrateNode $key]
            if {[string tolower [lindex $nodes $position]] ne $ground} {
                error "substrate: $name in $current has its substrate terminal on [lindex $nodes $position], not on $ground"
            }
        } elseif {$key in $wireEstimates} {
            set position [lsearch -exact [string tolower $nodes] $ground]
        }
        if {$position < 0} {
            lappend out $line
            continue
        }
        lset nodes $position $substrate
        lappend out [join [list $name {*}$nodes $model {*}$parameters] " "]
        lappend carried [list $current $name $key]
    }
    if {[llength $carried] == 0} {
        error "substrate: no terminal in [join $cells {, }] lies in the substrate"
    }
    return [list [join $out \n] $carried]
}

# RESULTS
# Each line "substrate_result CODE FREQUENCY DIFF COMMON LOCAL FAR GAIN" of a run
# holds magnitudes: the differential and common-mode pad voltage with the substrate
# driven, the local and the driven substrate, and the chain gain from TAP at that
# frequency. Returns one entry "code frequency input_pct common_mode_pct share_pct"
# for each line, in the order of the run.
proc substrateFigures {log expected} {
    if {![file exists $log]} {
        error "substrate: no log $log"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle

    set figures {}
    foreach line [split $text \n] {
        if {![regexp {^substrate_result\s} $line]} continue
        set fields [words $line]
        if {[llength $fields] != 8} {
            error "substrate: cannot read: $line"
        }
        lassign [lrange $fields 1 end] code frequency diff common local far gain
        foreach value [list $code $frequency $diff $common $local $far $gain] {
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                error "substrate: not a number in: $line"
            }
        }
        if {$local <= 0 || $far <= 0 || $gain <= 0} {
            error "substrate: no substrate swing or no gain in: $line"
        }
        lappend figures [list [expr {int($code)}] $frequency \
            [expr {100.0 * $diff / ($gain * $local)}] \
            [expr {100.0 * $common / $local}] \
            [expr {100.0 * $local / $far}]]
    }
    if {[llength $figures] != $expected} {
        error "substrate: $log holds [llength $figures] results, not $expected"
    }
    return $figures
}
