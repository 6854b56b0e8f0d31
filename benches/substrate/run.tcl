set root [pwd]
source [file join $root benches model decks.tcl]
source [file join $root scripts substrate.tcl]

# SETTINGS
lassign [signoff_settings "substrate bench"] work corner header netlist
set codes 3
set frequencies 2

# IP WITH ITS BODIES ON THE LOCAL SUBSTRATE
# The leaf cells, the top level and the kit cells that it uses are rewritten.
# The bench around them, the pad loads included, is not.
set leaves [inline_file $root $netlist]
set text "$leaves\n[inline_file $root [file join $root benches chain_static.spice]]"
# The leaves run from their schematics, so their wire estimates are attached.
append text "\n[inline_file $root [file join $root spice schematic_side.spice]]"
set kit [lsearch -all -inline -glob [undefinedModels $text] sg13g2_*]
if {[llength $kit] == 0} {
    error "substrate bench: the top level uses no kit cell"
}
set handle [open [stdcell_netlist]]
set library [read $handle]
close $handle
append text "\n[librarySubcircuits $library $kit]"
set cells [concat proberail proberail_analog block_wires leaf_wires [subcircuitNames $leaves] $kit]
lassign [carrySubstrate $text $cells VSS substrate] rewritten carried

# The buffers' bodies carry most of the coupling, so the run stops if any
# of these kinds of terminal was not found.
set required [list {out_buffer sg13_lv_nmos} {out_buffer rppd} {proberail ddnwpsub} {block_wires cparasitic} {leaf_wires cparasitic}]
foreach cell $kit {
    lappend required [list $cell sg13_lv_nmos]
}
set found {}
foreach entry $carried {
    lassign $entry cell name model
    dict incr found [list $cell $model]
}
foreach kind $required {
    if {![dict exists $found $kind]} {
        error "substrate bench: no [lindex $kind 1] of [lindex $kind 0] on the substrate"
    }
}

# PARAMETERS OF THE RUN
# The pad load defines its own mux, which would win over the header's, so
# the header's parameters are stated again after the bench's text.
set handle [open $header]
set parameters [lsearch -all -inline -regexp [logicalLines [read $handle]] {^\s*\.param\s}]
close $handle
if {[llength $parameters] == 0} {
    error "substrate bench: $header defines no parameter"
}

# RUN
set folder [file join $work substrate]
set deck "proberail substrate coupling at $corner, schematic netlists\n.include $header\n$rewritten\n"
append deck "[join $parameters \n]\n"
append deck [inline_file $root [file join $root benches substrate substrate.spice]]
run_deck $folder $deck

set handle [open [file join $folder terminals.txt] w]
foreach entry $carried {
    puts $handle $entry
}
close $handle

# FIGURES
# Every "name = value" line on stdout is read as a figure, so the table goes to a file.
set figures [substrateFigures [file join $folder run.log] [expr {$codes * $frequencies}]]
set handle [open [file join $folder figures.txt] w]
puts $handle "code frequency_hz input_pct common_mode_pct share_pct"
foreach entry $figures {
    puts $handle $entry
}
close $handle
foreach entry $figures {
    lassign $entry code frequency input common share
    puts [format "input_pct = %.6g" $input]
    puts [format "common_mode_pct = %.6g" $common]
    puts [format "share_pct = %.6g" $share]
}
