load swap_switches -silent

# HELPERS
# A kit NMOS is placed with the centre of its diffusion at x y, gate contacts on top.
proc place {name params x y} {
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_lv_nmos $name {*}$params
    select cell $name
    lassign [box values] x0 y0 x1
    set yc [expr {$y0 + 0.18 + [dict get $params w] / 2.0}]
    move [format %.3f [expr {$x - ($x0 + $x1) / 2.0}]]um [format %.3f [expr {$y - $yc}]]um
    select clear
}

proc rect {layer x0 y0 x1 y1} {
    box values [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
    paint $layer
}

# The kit's via procedures read the box in internal units.
proc via {kind x y} {
    box values [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    units internal
    sg13g2::${kind}_draw
    units microns noprint
}

proc pin {name layer x y} {
    box values $x $y $x $y
    label $name c $layer
    port make
}

# FLOOR PLAN
# One row turned half a turn about its centre maps MTP on MRN and MTN on MRP, with OUTT
# on OUTR and INP on INN, so both comparator inputs get the same bars, strips and
# junctions. Only the gate contacts and control lines above the row break the symmetry.
# Outer strips carry the buffer output and the two inner ones the comparator input.
set devices {
    MTP -4.5 OUTT INP  STRAIGHT_EN
    MTN -1.5 OUTT INN  CROSSED_EN
    MRP  1.5 OUTR INP  CROSSED_EN
    MRN  4.5 OUTR INN  STRAIGHT_EN
}
set track [dict create OUTT 0 OUTR 0 INP -1.6 INN 1.6 CROSSED_EN 3.4 STRAIGHT_EN 4.1]
set edge [dict create OUTT -6.2 INP -6.2 OUTR 6.2 INN 6.2 CROSSED_EN -6.2 STRAIGHT_EN -6.2]
set switch [dict merge [sg13g2::sg13_lv_nmos_defaults] {w 5 l 0.13 nf 4 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0}]
set pitch 0.51

# SWITCHES
set span [dict create]
foreach {name x output input gate} $devices {
    place $name $switch $x 0
    for {set k 0} {$k <= 4} {incr k} {
        set xs [expr {$x + ($k - 2) * $pitch}]
        set net [expr {$k % 2 ? $input : $output}]
        via via1 $xs [dict get $track $net]
        dict lappend span $net $xs
    }

    # gate bar, and a metal1 stub up to its control line
    rect metal1 [expr {$x - 1.5 * $pitch - 0.13}] 2.62 [expr {$x + 1.5 * $pitch + 0.13}] 2.82
    set y_line [dict get $track $gate]
    rect metal1 [expr {$x - 0.13}] 2.82 [expr {$x + 0.13}] [expr {$y_line + 0.1}]
    via via1 $x $y_line
    dict lappend span $gate $x
}

# BARS AND CONTROL LINES
# Each bar runs over every strip of its net and on to its pin edge.
dict for {net places} $span {
    set y [dict get $track $net]
    set x_edge [dict get $edge $net]
    set x0 [expr {min([tcl::mathfunc::min {*}$places] - 0.1, $x_edge)}]
    set x1 [expr {max([tcl::mathfunc::max {*}$places] + 0.1, $x_edge)}]
    rect metal2 $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
}

# SUBSTRATE RING
proc substrate_tie {x0 y0 x1 y1} {
    rect psd $x0 $y0 $x1 $y1
    rect psc [expr {$x0 + 0.07}] [expr {$y0 + 0.07}] [expr {$x1 - 0.07}] [expr {$y1 - 0.07}]
    rect metal1 $x0 $y0 $x1 $y1
}
substrate_tie -7.0 -3.3 7.0 -3.0
substrate_tie -7.0 4.6 7.0 4.9
substrate_tie -7.0 -3.3 -6.7 4.9
substrate_tie 6.7 -3.3 7.0 4.9

# PORTS
pin VSS metal1 0 -3.15
pin OUTT metal2 -6.0 0
pin OUTR metal2 6.0 0
pin INP metal2 -6.0 -1.6
pin INN metal2 6.0 1.6
pin CROSSED_EN metal2 -6.0 3.4
pin STRAIGHT_EN metal2 -6.0 4.1

save swap_switches
gds write swap_switches.gds
quit -noprompt
