#!/usr/bin/env tclsh
# Writes doc/layout/CELL.png for each CELL.gds given, coloured by the PDK's layer properties.

if {[llength $argv] == 0} {
    puts stderr "usage: layout_png.tcl CELL.gds ..."
    exit 1
}
set root [file normalize [file join [file dirname [info script]] ..]]
set properties [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech sg13g2.lyp]
set python python3
if {[info exists ::env(PYTHON_EXE)]} {
    set python $::env(PYTHON_EXE)
}

# KLayout's view has no Tcl binding, so the drawing runs in its Python module.
set draw {
import sys
import klayout.lay as lay
gds, properties, png = sys.argv[1:4]
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(png, 640, 640)
}

foreach gds $argv {
    if {![file exists $gds]} {
        puts stderr "no layout $gds"
        exit 1
    }
    set cell [file rootname [file tail $gds]]
    set png [file join $root doc layout $cell.png]
    if {[catch {exec $python -c $draw $gds $properties $png} message]} {
        puts stderr $message
        exit 1
    }
    puts "wrote doc/layout/$cell.png"
}
