# READERS OF THE LOGIC BENCH

# The default of a real parameter of one module in a Verilog-A file. The line
# must read "parameter real NAME = NUMBER", optionally with a range (from ...)
# and a comment. Anything else on a line that declares NAME is an error,
# because a value we cannot read must not turn into a default of our own.
proc modelParameter {path module name} {
    if {![file readable $path]} {
        error "model file $path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    if {![regexp -line -indices "^\\s*module\\s+$module\\M" $text start]} {
        error "module $module is not in $path"
    }
    if {![regexp -indices -start [lindex $start 0] {\mendmodule\M} $text stop]} {
        error "module $module in $path has no endmodule"
    }
    set body [string range $text [lindex $start 0] [lindex $stop 0]]

    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set found {}
    foreach line [split $body \n] {
        if {![regexp "^\\s*parameter\\s+real\\s+$name\\M" $line]} {
            continue
        }
        set pattern "^\\s*parameter\\s+real\\s+$name\\s*=\\s*($number)\\s*(?:from\\s\[^;\]*)?;\\s*(?://.*)?$"
        if {![regexp $pattern $line -> value]} {
            error "parameter $name of $module in $path cannot be read: [string trim $line]"
        }
        lappend found $value
    }
    if {[llength $found] == 0} {
        error "parameter $name of $module is not in $path"
    }
    if {[llength $found] > 1} {
        error "parameter $name of $module is declared [llength $found] times in $path"
    }
    return [expr {double([lindex $found 0])}]
}

# The count that a testbench prints once as "NAME = N" on a line of its own.
proc benchCount {output name} {
    set values [regexp -all -inline -line "^$name = (\\S*)\\s*$" $output]
    if {[llength $values] == 0} {
        error "the bench printed no line $name = N"
    }
    if {[llength $values] > 2} {
        error "the bench printed $name [expr {[llength $values] / 2}] times"
    }
    set value [lindex $values 1]
    if {![string is digit -strict $value]} {
        error "the bench printed $name = $value, not a count"
    }
    return [scan $value %d]
}
