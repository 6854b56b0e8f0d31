load startup -silent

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

# The kit's via procedure reads the box in internal units.
proc via1 {x y} {
    box values [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    units internal
    sg13g2::via1_draw
    units microns noprint
}

proc pin {name layer x y} {
    box values $x $y $x $y
    label $name c $layer
    port make
}

# RAILS
# VSS along the foot with a substrate tie under the NMOS pair, VDD along the top as the n-well tie.
rect metal1 0 0.2 21.3 0.5
rect psd 0.3 0.2 4.0 0.5
rect psc 0.37 0.27 3.93 0.43
rect nwell 0 3.6 21.3 5.4
rect metal1 0.3 4.84 21.0 5.14
rect nsd 0.3 4.84 21.0 5.14
rect nsc 0.37 4.91 20.93 5.07

# MS2 AND MS1
# MS2 is drawn as two fingers of 2 um to keep the row low, and LVS merges them into the 4 um of the schematic.
set yn 0.8
set nmos [dict merge [sg13g2::sg13_lv_nmos_defaults] {l 0.5 botc 0 viasrc 0 viadrn 0 viagate 0}]
place ms2 sg13g2::sg13_lv_nmos [dict replace $nmos w 2 nf 2] 0.31 $yn
place ms1 sg13g2::sg13_lv_nmos [dict replace $nmos w 0.5 nf 1] 2.77 $yn

# sources down to VSS
rect metal1 1.19 0.2 1.49 [expr {$yn + 0.3}]
rect metal1 3.65 0.2 3.95 [expr {$yn + 0.3}]

# NB on the gates of MS2
rect metal1 0.67 [expr {$yn + 2.32}] 2.01 [expr {$yn + 2.48}]

# SU joins the drains of MS2, the gate of MS1 and the drain of MS3 on metal2
set ysu [expr {$yn + 1.0}]
rect metal1 3.13 [expr {$yn + 0.82}] 3.59 [expr {$ysu + 0.15}]
foreach x {0.46 2.22 3.36} {
    via1 $x $ysu
}
rect metal2 0.36 [expr {$ysu - 0.145}] 3.46 [expr {$ysu + 0.145}]

# MS3, THE WEAK PULL-UP
set yp 3.54
place ms3 sg13g2::sg13_lv_pmos [dict merge [sg13g2::sg13_lv_pmos_defaults] {w 0.3 l 20 topc 0 viasrc 0 viagate 0}] 0 $yp

# drain down to SU, its pad grown to the metal1 minimum area
rect metal2 0.36 $ysu 0.56 [expr {$yp + 0.6}]
rect metal1 0.31 [expr {$yp + 0.415}] 0.61 [expr {$yp + 0.9}]

# source up to VDD, gate down to VSS
rect metal1 20.69 [expr {$yp + 0.415}] 20.99 5.14
rect metal1 20.0 0.2 20.3 [expr {$yp + 0.23}]

# PORTS
rect metal1 2.77 [expr {$yn + 0.25}] 3.07 [expr {$yn + 0.61}]
pin VDD metal1 10.65 4.99
pin VSS metal1 10.65 0.35
pin VBP metal1 2.92 [expr {$yn + 0.43}]
pin NB metal1 1.34 [expr {$yn + 2.4}]

save startup
gds write startup.gds
quit -noprompt
