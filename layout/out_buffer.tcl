load out_buffer -silent

# HELPERS
# A device is placed by the centre of its cell, which for these generators is the centre of its fingers.
proc place {name generator params x y} {
    box values 0 0 0 0
    magic::gencell $generator $name {*}$params
    select cell $name
    lassign [box values] x0 y0 x1 y1
    move [expr {$x - ($x0 + $x1) / 2.0}]um [expr {$y - ($y0 + $y1) / 2.0}]um
    select clear
}

proc rect {layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    paint $layer
}

# The kit's via procedures read the box in internal units.
proc via {kind x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    units internal
    sg13g2::${kind}_draw
    units microns noprint
}

proc pin {name layer x y} {
    box values $x $y $x $y
    label $name c $layer
    port make
}

proc substrate_tie {x0 y0 x1 y1} {
    rect psd $x0 $y0 $x1 $y1
    rect psc [expr {$x0 + 0.07}] [expr {$y0 + 0.07}] [expr {$x1 - 0.07}] [expr {$y1 - 0.07}]
    rect metal1 $x0 $y0 $x1 $y1
}

# Every current below is the design current of 14.6 mA, twice the 7.3 mA that a follower
# carries with the probe left on in mux mode at fs, 1.32 V, 100 C.
# Kit limits: Metal1 1 mA/um (0.36 mA under 0.36 um), Metal2 to Metal5 2 mA/um, TopMetal1
# 15 mA/um, contact 0.3 mA, Via1 to Via4 0.4 mA, rppd 1.2 mA/um of width.

# Three contact columns give 0.94 um strips, which with Metal2 over them carry 2.8 mA, against
# 1.83 mA in a strip between two fingers. Strips cross a gate bar on Metal2 alone (1.88 mA).
set nmos [dict merge [sg13g2::sg13_lv_nmos_defaults] {l 0.13 ccols 3 viasrc 0 viadrn 0 viagate 0}]
set pitch 1.19
set strip 0.47

# Metal2 over a strip, with a column of Via1 along it (21 on MB, 8.4 mA)
proc stack {x y0 y1} {
    via via1 [expr {$x - 0.3}] $y0 [expr {$x + 0.3}] $y1
    rect metal2 [expr {$x - $::strip}] $y0 [expr {$x + $::strip}] $y1
}

# MB, THE FOLLOWER
# 16 fingers of 9.06 um, gate contacts on top. Sources (even strips) run down into the OUT bar,
# drains (odd strips) cross the gate bar on Metal2 up to the VDD bar.
set mb_w 9.06
place mb sg13g2::sg13_lv_nmos [dict merge $nmos [list w $mb_w nf 16 topc 1 botc 0]] 0 0
set mb_bottom -4.555
set out_top -4.855
set out_bottom -8.855
set vdd_bottom 5.6
set vdd_top 8.6

for {set k 0} {$k <= 16} {incr k} {
    set x [expr {($k - 8) * $pitch}]
    stack $x -4.4 4.2
    if {$k % 2 == 0} {
        rect metal1 [expr {$x - $strip}] $out_top [expr {$x + $strip}] $mb_bottom
        rect metal2 [expr {$x - $strip}] $out_top [expr {$x + $strip}] -4.4
    } else {
        rect metal2 [expr {$x - $strip}] 4.2 [expr {$x + $strip}] $vdd_bottom
    }
}

# gate bar over the poly contacts, run out to IN on the left. It stays 0.16 um wide and on
# Metal1 alone to keep the load on S1 small.
set gate_y0 4.575
set gate_y1 4.735
rect metal1 -11.9 $gate_y0 9.055 $gate_y1

# VDD bar on Metal2 to Metal4, 3 um wide for 18 mA
foreach layer {metal2 metal3 metal4} {
    rect $layer -10.2 $vdd_bottom 10.2 $vdd_top
}
foreach kind {via2 via3} {
    via $kind -10.0 [expr {$vdd_bottom + 0.15}] 10.0 [expr {$vdd_top - 0.15}]
}

# OUT BAR
# Metal1 to Metal5 under TopMetal1, 4 um wide, with every via level filled (336 cuts a level
# and 92 TopVia1). The output leaves on TopMetal1 at the right end.
foreach layer {metal1 metal2 metal3 metal4 metal5} {
    rect $layer -10.2 $out_bottom 10.2 $out_top
}
foreach kind {via1 via2 via3 via4} {
    via $kind -10.05 [expr {$out_bottom + 0.15}] 10.05 [expr {$out_top - 0.15}]
}
via via5 -9.7 [expr {$out_bottom + 0.42}] 9.7 [expr {$out_top - 0.42}]
rect metal6 -10.2 $out_bottom 13.0 $out_top

# RT, THE TERMINATION RESISTOR
# The kit allows one row of contacts in each head, exactly 0.2 um from the salicide block
# (Rppd.c), so a 12 um head holds 35 contacts and carries 10.5 mA, 1.44 times the 7.3 mA.
set rt_y [expr {$out_bottom - 1.9}]
place rt sg13g2::rppd [dict merge [sg13g2::rppd_defaults] {w 12 l 1.8 bar 0 guard 0}] 0 $rt_y

# top head up to the OUT bar, 12 um of Metal1 and Metal2
rect metal1 -5.98 [expr {$rt_y + 0.995}] 5.98 $out_bottom
rect metal2 -5.93 [expr {$rt_y + 0.955}] 5.93 $out_bottom

# NT BAR
# 2 um of Metal1 and Metal2 under the foot of RT. At most about 4.3 mA runs along it on
# either side of the resistor.
set nt_top [expr {$rt_y - 1.6}]
set nt_bottom [expr {$nt_top - 2.0}]
rect metal1 -5.98 $nt_top 5.98 [expr {$rt_y - 0.995}]
rect metal2 -5.93 $nt_top 5.93 [expr {$rt_y - 0.955}]
rect metal1 -14.77 $nt_bottom 14.77 $nt_top
rect metal2 -14.77 $nt_bottom 14.77 $nt_top
via via1 -14.6 [expr {$nt_bottom + 0.15}] 14.6 [expr {$nt_top - 0.15}]

# MT, THE TERMINATION SWITCH
# 24 fingers of 5 um, gate contacts below. Drains (odd strips) run up into the NT bar,
# sources (even strips) cross the gate bar on Metal2 down to the VSS bar.
set mt_w 5.0
set mt_y [expr {$nt_bottom - 0.3 - ($mt_w / 2.0 + 0.025)}]
place mt sg13g2::sg13_lv_nmos [dict merge $nmos [list w $mt_w nf 24 topc 0 botc 1]] 0 $mt_y
set mt_bottom [expr {$mt_y - ($mt_w / 2.0 - 0.165)}]
set mt_top [expr {$mt_y + $mt_w / 2.0 + 0.025}]
set term_y0 [expr {$mt_y - $mt_w / 2.0 - 0.205}]
set term_y1 [expr {$term_y0 + 0.16}]
set vss_top [expr {$term_y0 - 0.3}]
set vss_bottom [expr {$vss_top - 3.0}]

for {set k 0} {$k <= 24} {incr k} {
    set x [expr {($k - 12) * $pitch}]
    stack $x [expr {$mt_bottom + 0.15}] [expr {$mt_top - 0.15}]
    if {$k % 2 == 1} {
        rect metal1 [expr {$x - $strip}] $mt_top [expr {$x + $strip}] $nt_bottom
        rect metal2 [expr {$x - $strip}] [expr {$mt_top - 0.15}] [expr {$x + $strip}] $nt_bottom
    } else {
        rect metal2 [expr {$x - $strip}] $vss_top [expr {$x + $strip}] [expr {$mt_bottom + 0.15}]
    }
}

# gate bar, run out to TERM on the left
rect metal1 -15.0 $term_y0 13.815 $term_y1

# VSS BAR
# Metal1 to Metal3, 3 um wide, with the substrate tie along its foot
foreach layer {metal1 metal2 metal3} {
    rect $layer -15.75 $vss_bottom 15.75 $vss_top
}
via via1 -15.6 [expr {$vss_bottom + 0.15}] 15.6 [expr {$vss_top - 0.15}]
via via2 -15.6 [expr {$vss_bottom + 0.15}] 15.6 [expr {$vss_top - 0.15}]
substrate_tie -15.75 $vss_bottom 15.75 [expr {$vss_bottom + 0.6}]

# SUBSTRATE RING
# p+ up both sides and across the top, its foot in the VSS bar
set ring_top [expr {$vdd_top + 0.6}]
substrate_tie -15.75 $vss_bottom -15.45 $ring_top
substrate_tie 15.45 $vss_bottom 15.75 $ring_top
substrate_tie -15.75 [expr {$ring_top - 0.3}] 15.75 $ring_top

# PORTS
pin VDD metal4 0 [expr {($vdd_bottom + $vdd_top) / 2.0}]
pin VSS metal3 0 [expr {$vss_bottom + 1.5}]
pin IN metal1 -11.7 [expr {($gate_y0 + $gate_y1) / 2.0}]
pin OUT metal6 12.0 [expr {($out_top + $out_bottom) / 2.0}]
pin TERM metal1 -14.8 [expr {($term_y0 + $term_y1) / 2.0}]

save out_buffer
gds write out_buffer.gds

quit -noprompt
