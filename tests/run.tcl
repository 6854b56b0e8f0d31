#!/usr/bin/env tclsh
# Runs every deck (.sp) in tests/cases with ngspice and every script (.tcl)
# with tclsh. A case passes when it ends cleanly and prints at least one
# check_NAME, all equal to 1. A case marked "* expect: error" (a deck) or
# "# expect: error" (a script) passes only when it fails with an error.
# Cases named in tests/misses are known misses: they are run and reported
# but do not fail the run.

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build tests]
file delete -force $work
file mkdir $work

set misses {}
set missFile [file join $root tests misses]
if {[file exists $missFile]} {
    set handle [open $missFile]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line ne "" && ![string match #* $line]} {
            lappend misses [lindex $line 0]
        }
    }
    close $handle
}

proc expandRoot {root text} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.include\s+\$ROOT/(\S+)$} $line -> path]} {
            set handle [open [file join $root $path]]
            lappend lines [expandRoot $root [read $handle]]
            close $handle
        } else {
            lappend lines [string map [list {$ROOT} $root] $line]
        }
    }
    return [join $lines \n]
}

proc runDeck {root work deck} {
    set name [file rootname [file tail $deck]]
    set handle [open $deck]
    set text [read $handle]
    close $handle

    if {[file extension $deck] eq ".tcl"} {
        # Scripts run from the project's root.
        set expectError [regexp -line {^# expect: error$} $text]
        set failed [catch {exec tclsh $deck 2>@1} output]
    } else {
        set expectError [regexp -line {^\* expect: error$} $text]

        # Decks and the files they include refer to the project as $ROOT.
        set copy [file join $work $name.sp]
        set handle [open $copy w]
        puts -nonewline $handle [expandRoot $root $text]
        close $handle

        set failed [catch {exec ngspice -b $copy 2>@1} output]
    }
    set log [open [file join $work $name.log] w]
    puts $log $output
    close $log
    # A result vector that was never made counts as an error too.
    set errors [regexp -nocase -line {^\s*error|error:|is not available} $output]

    if {$expectError} {
        if {$failed || $errors} {
            return [list pass "it failed with an error, as expected"]
        }
        return [list fail "it ran without the expected error"]
    }
    if {$failed || $errors} {
        return [list fail "it failed, see build/tests/$name.log"]
    }
    set checks [regexp -all -inline -line {^(check_\w+)\s*=\s*(\S+)} $output]
    if {[llength $checks] == 0} {
        return [list fail "no check was printed"]
    }
    set bad {}
    foreach {all check value} $checks {
        if {![string is double -strict $value] || $value != 1} {
            lappend bad "$check = $value"
        }
    }
    if {[llength $bad] > 0} {
        return [list fail [join $bad ", "]]
    }
    return [list pass "[expr {[llength $checks] / 3}] checks"]
}

set failures 0
cd $root
foreach deck [lsort [glob -directory [file join $root tests cases] *.sp *.tcl]] {
    set name [file rootname [file tail $deck]]
    lassign [runDeck $root $work $deck] verdict reason
    if {$verdict eq "pass"} {
        puts [format "PASS  %-30s %s" $name $reason]
    } elseif {$name in $misses} {
        puts [format "MISS  %-30s %s (listed in tests/misses)" $name $reason]
    } else {
        puts [format "FAIL  %-30s %s" $name $reason]
        incr failures
    }
}
if {$failures > 0} {
    puts "$failures test(s) failed"
    exit 1
}
puts "all tests passed"
