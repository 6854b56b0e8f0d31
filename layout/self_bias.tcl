load self_bias -silent

# HELPERS
proc place {name generator params x y} {
    box values $x $y $x $y
    magic::gencell $generator $name {*}$params
    select cell $name
    lassign [box values] x0 y0
    move [expr {$x - $x0}]um [expr {$y - $y0}]um
    select clear
}

proc rect {layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    paint $layer
}

# The kit's via procedures read the box in internal units.
proc via {kind x y {half 0.1}} {
    box values [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    units internal
    sg13g2::${kind}_draw
    units microns noprint
}

proc pin {name layer x y} {
    box values $x $y $x $y
    label $name c $layer
    port make
}

# BUSES ON METAL3
set bus [dict create VDD 9.0 SR 8.2 NB 7.4 VBP 6.6 VSS 5.8]
rect metal3 -1.85 8.8 19.6 9.2
rect metal3 3.8 8.0 19.6 8.4
rect metal3 2.9 7.2 15.9 7.6
rect metal3 -2.9 6.4 10.45 6.8
rect metal3 5.6 5.6 13.2 6.0

proc drop {net x y} {
    set level [dict get $::bus $net]
    if {$y > $level} {
        rect metal2 [expr {$x - 0.1}] [expr {$level - 0.145}] [expr {$x + 0.1}] $y
    } else {
        rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$level + 0.145}]
    }
    via via2 $x $level
}

# PMOS ROW: D M6 M6 M5 M6 M6 D
# Each unit is one M5-sized device of two fingers, drains outside, source in the middle.
set yp 9.6
set pmos [dict merge [sg13g2::sg13_lv_pmos_defaults] {w 4.5 l 0.5 nf 2 botc 0 viagate 0}]
set strips [dict create D {VDD VDD VDD} M6 {NB SR NB} M5 {VBP VDD VBP}]
set i 0
foreach unit {D M6 M6 M5 M6 M6 D} {
    set x [expr {$i * 2.68}]
    place p$i sg13g2::sg13_lv_pmos $pmos $x $yp
    foreach net [dict get $strips $unit] s {0 1 2} {
        drop $net [expr {$x + 0.46 + 0.88 * $s}] [expr {$yp + 0.44}]
    }
    if {$unit eq "D"} {
        rect metal1 [expr {$x + 0.31}] [expr {$yp + 4.4}] [expr {$x + 2.37}] 15.35
    }
    incr i
}

# gate bar, with the M5 drains tied into it
rect metal1 3.365 [expr {$yp + 4.925}] 15.395 [expr {$yp + 5.135}]
foreach x {8.5 10.26} {
    rect metal1 [expr {$x - 0.15}] [expr {$yp + 4.6}] [expr {$x + 0.15}] [expr {$yp + 4.95}]
}

# n-well tie across the row
rect nwell 0 $yp 18.76 15.7
rect metal1 0.4 15.05 18.36 15.35
rect nsd 0.4 15.05 18.36 15.35
rect nsc 0.47 15.12 18.29 15.28

# NMOS MIRROR: D M7 M8 D, sharing the source
set yn 0.8
set nmos [dict merge [sg13g2::sg13_lv_nmos_defaults] {w 4 l 1 nf 1 topc 0}]
foreach x {5.67 11.41} name {n0 n3} {
    place $name sg13g2::sg13_lv_nmos $nmos $x $yn
    drop VSS [expr {$x + 0.15}] [expr {$yn + 4.2}]
    drop VSS [expr {$x + 1.53}] [expr {$yn + 4.2}]
    rect metal1 $x 0.31 [expr {$x + 1.68}] [expr {$yn + 0.6}]
}
place n1 sg13g2::sg13_lv_nmos [dict replace $nmos nf 2] 7.85 $yn
foreach net {VBP VSS NB} x {8.0 9.38 10.76} {
    drop $net $x [expr {$yn + 4.2}]
}
rect metal1 8.25 [expr {$yn + 0.045}] 10.91 [expr {$yn + 0.255}]
rect metal1 10.61 [expr {$yn + 0.045}] 10.91 [expr {$yn + 0.6}]

# substrate tie, run on to the resistor's guard ring
rect metal1 5.67 0.31 20.7 0.61
rect psd 5.67 0.31 13.09 0.61
rect psc 5.74 0.38 13.02 0.54

# R1 WITH A DUMMY STRIP EACH SIDE
place r1 sg13g2::rppd [dict merge [sg13g2::rppd_defaults] {w 1 l 12 nx 3 bar 0}] 20.2 0

# dummy strips tied to the guard ring
foreach x {21.24 24.2} {
    rect metal1 $x 13.545 [expr {$x + 0.96}] 14.52
    rect metal1 $x 0.38 [expr {$x + 0.96}] 1.355
}

# VDD to the top of R1 and SR to its foot, on metal4 beside it
foreach net {VDD SR} y {13.69 1.21} {
    set level [dict get $bus $net]
    via via3 19.4 $level
    rect metal4 19.25 [expr {min($y, $level) - 0.15}] 19.55 [expr {max($y, $level) + 0.15}]
    rect metal4 19.25 [expr {$y - 0.15}] 23.4 [expr {$y + 0.15}]
    rect metal3 23.0 [expr {$y - 0.2}] 23.4 [expr {$y + 0.2}]
    via via2 23.2 $y
    via via3 23.2 $y
}

# C1: VBP ON THE BOTTOM PLATE, VDD ON THE TOP ONE
place c1 sg13g2::cap_cmim [dict merge [sg13g2::cap_cmim_defaults] {w 10 l 10}] -13.6 1.8
rect metal4 -2.9 6.4 -2.5 6.8
via via3 -2.7 6.6
via via4 -2.7 6.6

# In Magic, metal6 is TopMetal1 and via5 is TopVia1. The top plate leaves the MIM on TopMetal1
# and comes down beside the bottom plate to the VDD bus.
rect metal5 -1.96 8.69 -1.34 9.31
via via5 -1.65 9.0 0.31
rect metal6 -3.6 8.18 -1.02 9.82
rect metal4 -1.85 8.8 -1.45 9.2
via via4 -1.65 9.0
via via3 -1.65 9.0

# PORTS
pin VDD metal3 0 9.0
pin VSS metal3 9.38 5.8
pin VBP metal3 0 6.6
pin NB metal3 3.0 7.4

save self_bias
gds write self_bias.gds

quit -noprompt
