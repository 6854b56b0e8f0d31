# Capacitance-only extraction of one drawn block with its parallel fingers
# merged, for the chain's simulations. Run by Magic in batch from the
# block's build folder, with the block's name and its schematic netlist in
# the environment:
#   CELL=trim_dac SCHEMATIC=.../trim_dac.spice magic -dnull -noconsole -rcfile RC scripts/merged_netlist.tcl
# Writes CELL.merged.spice beside CELL.gds.
#
# Each finger that the generators draw is a device of its own in Magic's
# extraction, and the simulation time goes with the number of devices.
# ext2spice merges the fingers that share all four nets and their size into
# one device with M fingers, but it keeps the junction areas of one finger
# or of a whole diffusion, whichever the first finger had. So the block is
# extracted twice: unmerged, to sum the drain and source areas and perimeters
# of each net against each body, and merged, whose fingers then share those
# sums equally. Each junction keeps the area and perimeter of the unmerged
# extraction, and every capacitor is kept as Magic writes it.
#
# A merged group whose nets, model and length belong to several devices of
# the schematic is split back into that many devices with equal shares of
# its fingers, so that each keeps a mismatch draw of its own as in the
# schematic (the comparator's input units). A group whose fingers do not
# share out evenly stops the script.

crashbackups stop
drc off
set cell [expr {[info exists ::env(CELL)] ? $::env(CELL) : ""}]
set schematic [expr {[info exists ::env(SCHEMATIC)] ? $::env(SCHEMATIC) : ""}]
if {$cell eq "" || ![file exists $schematic] || ![file exists $cell.gds]} {
    puts stderr "merged_netlist: set CELL and SCHEMATIC, and run from the folder of CELL.gds"
    exit 1
}

proc si {text} {
    if {![regexp {^([0-9.e+-]+)([a-zA-Z]?)$} $text -> value unit]} {
        error "merged_netlist: cannot read the value $text"
    }
    return [expr {$value * [dict get {"" 1 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} $unit]}]
}

# Model of an instance line: the last field before the first parameter.
proc model_of {line} {
    set model {}
    foreach field [lrange $line 1 end] {
        if {[string first = $field] >= 0} break
        set model $field
    }
    return $model
}

# Devices of one group: drain and source in either order, gate, body, model
# and length to the nanometre.
proc group_key {drain gate source body model length} {
    set ends [lsort [list $drain $source]]
    return [list {*}$ends $gate $body $model [expr {round([si $length] * 1e9)}]]
}

# PORT ORDER, DEVICES AND DEVICE KINDS OF THE SCHEMATIC
set ports {}
set kinds {}
set schematic_devices {}
set inside 0
set in [open $schematic]
while {[gets $in line] >= 0} {
    set head [string tolower [lindex $line 0]]
    if {$head eq ".subckt" && [lindex $line 1] eq $cell} {
        set ports [lrange $line 2 end]
        set inside 1
    } elseif {$head eq ".ends"} {
        set inside 0
    } elseif {$inside && [string match -nocase x* $head]} {
        set model [model_of $line]
        dict set kinds $model 1
        if {[string match sg13_*mos $model] && [regexp { l=([^ ]+)} $line -> length]} {
            lassign [lrange $line 1 4] drain gate source body
            dict incr schematic_devices [group_key $drain $gate $source $body $model $length]
        }
    }
}
close $in
if {$ports eq {}} {
    puts stderr "merged_netlist: no .subckt $cell in $schematic"
    exit 1
}

# FLAT LAYOUT
# Flat, so that diffusion shared by abutting generator cells is one region.
# KLayout flattens it, because Magic's own flatten loses the rppd resistor.
# The labels of the generator cells go first, since they would name and
# join nets.
set flatten {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.cell(sys.argv[2])
for index in top.called_cells():
    for layer in layout.layer_indexes():
        layout.cell(index).shapes(layer).clear(db.Shapes.STexts)
top.flatten(True)
top.name = sys.argv[2] + "_flat"
layout.write(sys.argv[3])
}
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
if {[catch {exec $python -c $flatten $cell.gds $cell $cell.flat.gds} message]} {
    puts stderr "merged_netlist: the flat layout of $cell failed: $message"
    exit 1
}

# EXTRACTION
gds read $cell.flat.gds
load ${cell}_flat
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o $cell.unmerged.spice
ext2spice merge conservative
ext2spice -o $cell.raw.spice

# Magic names a net inside a generator cell as cell/net.
proc device_lines {file} {
    set lines {}
    set in [open $file]
    while {[gets $in line] >= 0} {
        lappend lines [string map {/ _} $line]
    }
    close $in
    return $lines
}

# A MOS device: a subcircuit line with junction areas.
proc is_mos {line} {
    return [expr {[string match X* $line] && [string match "* ad=*" $line]}]
}

# Junction area and perimeter of each net against each body, summed over
# the fingers, and the number of finger terminals behind each sum.
proc junctions {lines sums_var counts_var} {
    upvar $sums_var sums $counts_var counts
    foreach line $lines {
        if {![is_mos $line]} continue
        set fingers 1
        regexp { M=([0-9]+)} $line -> fingers
        lassign [lrange $line 1 4] drain gate source body
        foreach {net area perimeter} [list $drain ad pd $source as ps] {
            foreach {key kind} [list $area area $perimeter perimeter] {
                if {![regexp " $key=(\[^ \]+)" $line -> value]} {
                    error "merged_netlist: no $key in: $line"
                }
                set group "$net $body $kind"
                dict incr counts $group $fingers
                if {![dict exists $sums $group]} { dict set sums $group 0.0 }
                dict set sums $group [expr {[dict get $sums $group] + $fingers * [si $value]}]
            }
        }
    }
}
set sums {}
set counts {}
set unmerged_counts {}
set merged_sums {}
junctions [device_lines $cell.unmerged.spice] sums unmerged_counts
junctions [device_lines $cell.raw.spice] merged_sums counts

# NETLIST
# Written under another name, so that a script error leaves no netlist.
file delete $cell.merged.spice
set out [open $cell.merged.part w]
puts $out "* $cell, extracted by Magic with parallel fingers merged; written by scripts/merged_netlist.tcl"
set devices 0
set written {}
set terminals {}
set cap_nets {}
foreach line [device_lines $cell.raw.spice] {
    if {[string match ".subckt *" [string tolower $line]]} {
        puts $out ".subckt $cell $ports"
    } elseif {[string match ".ends*" [string tolower $line]]} {
        set ends $line
    } elseif {[is_mos $line]} {
        lassign [lrange $line 1 4] drain gate source body
        foreach net [list $drain $gate $source $body] { dict set terminals $net 1 }
        set fields {}
        foreach field [split $line " "] {
            if {[regexp {^(ad|as|pd|ps)=} $field -> key]} {
                set net [expr {$key in {ad pd} ? $drain : $source}]
                set group "$net $body [expr {$key in {ad as} ? "area" : "perimeter"}]"
                set field "$key=[format %.6g [expr {[dict get $sums $group] / [dict get $counts $group]}]]"
            }
            lappend fields $field
        }
        set fingers 1
        regexp { M=([0-9]+)} $line -> fingers
        if {![regexp { l=([^ ]+)} $line -> length]} {
            puts stderr "merged_netlist: no l in: $line"
            exit 1
        }
        set key [group_key $drain $gate $source $body [lindex $line 5] $length]
        set copies 1
        if {[dict exists $schematic_devices $key]} {
            set copies [dict get $schematic_devices $key]
        }
        if {$fingers % $copies != 0} {
            puts stderr "merged_netlist: $fingers fingers on [lrange $line 1 5] do not share out among $copies devices of the schematic"
            exit 1
        }
        set share [expr {$fingers / $copies}]
        set fields [lreplace $fields 0 0]
        set fields [lmap field $fields {expr {[string match M=* $field] ? "M=$share" : $field}}]
        for {set copy 0} {$copy < $copies} {incr copy} {
            puts $out "X$devices [join $fields " "] pre_layout=0"
            incr devices
        }
        dict set written [lindex $line 5] 1
    } elseif {[string match {[XR]*} $line]} {
        # Resistors and capacitors of the kit, as Magic writes them
        foreach net [lrange $line 1 2] { dict set terminals $net 1 }
        puts $out $line
        incr devices
        dict set written [model_of $line] 1
    } elseif {[string match C* $line]} {
        foreach net [lrange $line 1 2] { dict set cap_nets $net 1 }
        puts $out $line
    } else {
        puts $out $line
    }
}

# A net with only wiring capacitance on it and no port is the p-substrate
# under a block with no substrate tie of its own; the chip holds it at VSS.
set substrate {}
foreach net [dict keys $cap_nets] {
    if {![dict exists $terminals $net] && $net ni $ports} {
        lappend substrate $net
    }
}
if {[llength $substrate] > 1} {
    puts stderr "merged_netlist: more than one net with only capacitance on it: $substrate"
    close $out
    exit 1
}
foreach net $substrate {
    puts $out "Rsubstrate $net VSS 1m"
}
puts $out $ends
close $out
file delete $cell.raw.spice $cell.unmerged.spice

# CHECKS
set missing {}
foreach port $ports {
    if {![dict exists $terminals $port] && ![dict exists $cap_nets $port]} {
        lappend missing $port
    }
}
foreach kind [dict keys $kinds] {
    if {![dict exists $written $kind]} {
        puts stderr "merged_netlist: the schematic of $cell holds $kind, and the extraction none"
        exit 1
    }
}
if {$devices == 0 || $missing ne {} || $sums eq {}} {
    puts stderr "merged_netlist: $cell gave $devices devices, and no net for the ports: $missing"
    exit 1
}
file rename $cell.merged.part $cell.merged.spice
puts "merged_netlist: $cell, $devices devices"
quit -noprompt
