load sense_pair -silent

# HELPERS
# A device is placed by the centre of its fingers. Its generated cell is not centred in y,
# so the caller gives the distance from that centre down to the foot of the cell.
proc place {name params x y foot} {
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_lv_pmos $name {*}$params
    select cell $name
    lassign [box values] x0 y0 x1
    move [expr {$x - ($x0 + $x1) / 2.0}]um [expr {$y - $foot - $y0}]um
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

# n+ well tie with its contacts and metal1
proc tap {x0 y0 x1 y1} {
    rect nsd $x0 $y0 $x1 $y1
    rect nsc [expr {$x0 + 0.07}] [expr {$y0 + 0.07}] [expr {$x1 - 0.07}] [expr {$y1 - 0.07}]
    rect metal1 $x0 $y0 $x1 $y1
}

# Strips reach a bar through stacked vias only where the two cross. The devices are drawn
# without metal2 on their strips, which would double the coupling between neighbours.
proc strips {x offsets y0 y1} {
    foreach offset $offsets {
        set xs [expr {$x + $offset}]
        via via1 [expr {$xs - 0.1}] $y0 [expr {$xs + 0.1}] $y1
        via via2 [expr {$xs - 0.1}] $y0 [expr {$xs + 0.1}] $y1
    }
}

set pmos [dict merge [sg13g2::sg13_lv_pmos_defaults] {viasrc 0 viadrn 0 viagate 0}]

# FOLLOWER ROW: D A B B A D
# Each half of M1 (A) and M2 (B) has five fingers in its own n-well, tied by a tap
# under it to its own source. Strips alternate VSS, source, from the left.
# Neighbouring wells are on different nets and sit 1.8 um apart, the NW.b1 minimum.
# The fingers keep their top edge at 2 um and grow downwards, so everything above
# the row stays where it is and only the well foot, its tap and the ring move.
set finger_w 4.92
set finger_l 0.16
set pitch [expr {$finger_l + 0.38}]
set drop [expr {$finger_w - 4}]
set centre [expr {2 - $finger_w / 2.0}]
set foot [expr {$finger_w / 2.0 + 0.405}]
set bottom [expr {-3.36 - $drop}]
set half_well [expr {(5 * $pitch + 0.92) / 2}]
set dummy_well [expr {(2 * $pitch + 0.92) / 2}]
set spacing [expr {2 * $half_well + 1.8}]
set halves [list [expr {-1.5 * $spacing}] [expr {-0.5 * $spacing}] \
    [expr {0.5 * $spacing}] [expr {1.5 * $spacing}]]
set dummy_x [expr {1.5 * $spacing + $half_well + 1.8 + $dummy_well}]
set row_edge [expr {$dummy_x + $dummy_well}]

set half [dict merge $pmos [list w $finger_w l $finger_l nf 5 botc 0]]
set follower_dummy [dict merge $pmos [list w $finger_w l $finger_l nf 2 botc 0]]
set drains [list [expr {-2.5 * $pitch}] [expr {-0.5 * $pitch}] [expr {1.5 * $pitch}]]
set sources [list [expr {-1.5 * $pitch}] [expr {0.5 * $pitch}] [expr {2.5 * $pitch}]]

# tap rows of the wells
set tap0 [expr {$bottom + 0.31}]
set tap1 [expr {$bottom + 0.61}]

# VSS bar across the row, doubled on metal4 for the 2.6 mA of both sides
set bar [expr {$row_edge - 0.18}]
rect metal3 -$bar -2.0 $bar -0.3
rect metal4 -$bar -2.0 $bar -0.3
via via3 [expr {0.15 - $bar}] -1.85 [expr {$bar - 0.15}] -0.45

set i 0
foreach side {A B B A} x $halves {
    place h$i $half $x $centre $foot
    rect nwell [expr {$x - $half_well}] $bottom [expr {$x + $half_well}] 2.215
    tap [expr {$x - $half_well + 0.31}] $tap0 [expr {$x + $half_well - 0.31}] $tap1
    foreach offset $sources {
        set xs [expr {$x + $offset}]
        rect metal1 [expr {$xs - 0.15}] $tap0 [expr {$xs + 0.15}] [expr {-2.0 - $drop}]
    }
    strips $x $drains -1.9 -0.4

    # source bar of the half, with the strap up to the current sources
    rect metal3 [expr {$x - 1.5 * $pitch - 0.185}] 0.1 [expr {$x + 2.5 * $pitch + 0.175}] 1.75
    strips $x $sources 0.2 1.7
    rect metal4 [expr {$x - 0.75}] 0.1 [expr {$x + 0.75}] 20.7
    via via3 [expr {$x - 0.6}] 0.25 [expr {$x + 0.6}] 1.6

    # gate bar and its stub up to G1 or G2
    rect metal1 [expr {$x - 2 * $pitch - 0.13}] 2.045 [expr {$x + 2 * $pitch + 0.13}] 2.4
    set line [expr {$side eq "A" ? 2.9 : 3.6}]
    rect metal1 [expr {$x - 0.15}] 2.4 [expr {$x + 0.15}] [expr {$line + 0.3}]
    via via1 [expr {$x - 0.1}] [expr {$line - 0.1}] [expr {$x + 0.1}] [expr {$line + 0.1}]
    incr i
}

# dummies at the row ends, every terminal and the well on VSS
set dummy_strips [list -$pitch 0 $pitch]
foreach x [list -$dummy_x $dummy_x] name {d0 d1} {
    place $name $follower_dummy $x $centre $foot
    rect nwell [expr {$x - $dummy_well}] $bottom [expr {$x + $dummy_well}] 2.215
    tap [expr {$x - $dummy_well + 0.31}] $tap0 [expr {$x + $dummy_well - 0.31}] $tap1
    foreach offset $dummy_strips {
        set xs [expr {$x + $offset}]
        rect metal1 [expr {$xs - 0.15}] $tap0 [expr {$xs + 0.15}] [expr {-2.0 - $drop}]
    }
    rect metal1 [expr {$x - $dummy_well + 0.31}] 1.6 [expr {$x + $dummy_well - 0.31}] 2.205
    strips $x $dummy_strips -1.9 -0.4
}

# G1 and G2 lines, both the full width of the row so that they carry the same load
rect metal2 -$row_edge 2.7 $row_edge 3.1
rect metal2 -$row_edge 3.4 $row_edge 3.8

# CURRENT SOURCES: B A B A B UNDER A B A B A
# Units of five fingers in one n-well on VDD. The lower row has its gates at the top
# and the upper row is drawn the other way up, so one VBP bar serves both. Both rows
# keep their gate edge next to the VBP bar; the S1, S2 and VDD bars need fingers of
# 8.1 um or more.
set unit_w 9.35
set unit_l 0.35
set unit_pitch [expr {$unit_l + 0.38}]
set unit [dict merge $pmos [list w $unit_w l $unit_l nf 5]]
set source_dummy [dict merge $pmos [list w $unit_w l $unit_l nf 2]]
set outputs [list [expr {-2.5 * $unit_pitch}] [expr {-0.5 * $unit_pitch}] [expr {1.5 * $unit_pitch}]]
set supplies [list [expr {-1.5 * $unit_pitch}] [expr {0.5 * $unit_pitch}] [expr {2.5 * $unit_pitch}]]
set lower_y [expr {15.495 - $unit_w / 2.0}]
set upper_y [expr {16.345 + $unit_w / 2.0}]
set rows [dict create \
    lower [list y $lower_y foot [expr {$unit_w / 2.0 + 0.405}] gates {botc 0} order {B A B A B} A {13.9 15.1} B {11.2 12.4} VDD {7.5 9.7}] \
    upper [list y $upper_y foot [expr {$unit_w / 2.0 + 0.275}] gates {topc 0} order {A B A B A} A {19.4 20.6} B {16.7 17.9} VDD {22.1 24.3}]]

rect nwell -14.47 4.1 14.47 27.71
tap -14.16 4.45 14.16 4.75
tap -14.16 27.1 14.16 27.4

foreach row {lower upper} {
    set plan [dict get $rows $row]
    set y [dict get $plan y]
    set foot [dict get $plan foot]
    set gates [dict get $plan gates]
    lassign [dict get $plan A] a0 a1
    lassign [dict get $plan B] b0 b1
    lassign [dict get $plan VDD] v0 v1

    # S1, S2 and VDD bars of the row
    rect metal3 -11.8 [expr {$a0 - 0.1}] 11.8 [expr {$a1 + 0.1}]
    rect metal3 -11.8 [expr {$b0 - 0.1}] 11.8 [expr {$b1 + 0.1}]
    rect metal3 -14.3 [expr {$v0 - 0.1}] 14.3 [expr {$v1 + 0.1}]

    set k 0
    foreach side [dict get $plan order] {
        set x [expr {($k - 2) * 4.8}]
        place $row$k [dict merge $unit $gates] $x $y $foot
        strips $x $outputs {*}[dict get $plan $side]
        strips $x $supplies $v0 $v1
        incr k
    }
    foreach x {-13.23 13.23} name {e0 e1} {
        place $row$name [dict merge $source_dummy $gates] $x $y $foot
        strips $x [list -$unit_pitch 0 $unit_pitch] $v0 $v1
    }
}

# VBP bar over the gate contacts of both rows, brought out to the left edge on metal2
rect metal1 -11.55 15.54 11.55 16.30
via via1 -11.4 15.82 -11.0 16.02
rect metal2 -14.47 15.77 -11.0 16.07

# dummy gates tied to their strips, both rows in one piece
foreach x {-13.23 13.23} {
    rect metal1 [expr {$x - 0.93}] 15.0 [expr {$x + 0.93}] 16.8
}

# S1 AND S2 STRAPS
# Every strap runs up to the top of the upper S1 bar, so both nets carry the same length of strap.
foreach x [list [lindex $halves 0] [lindex $halves 3]] {
    via via3 [expr {$x - 0.6}] 13.95 [expr {$x + 0.6}] 15.05
    via via3 [expr {$x - 0.6}] 19.45 [expr {$x + 0.6}] 20.55
}
foreach x [list [lindex $halves 1] [lindex $halves 2]] {
    via via3 [expr {$x - 0.6}] 11.25 [expr {$x + 0.6}] 12.35
    via via3 [expr {$x - 0.6}] 16.75 [expr {$x + 0.6}] 17.85
}

# VDD straps over the dummies, joining the bars and both well ties, and a rail along the top
rect metal4 -14.23 26.9 14.23 28.4
foreach x {-13.23 13.23} {
    rect metal4 [expr {$x - 1.0}] 4.45 [expr {$x + 1.0}] 27.4
    via via3 [expr {$x - 0.85}] 7.55 [expr {$x + 0.85}] 9.65
    via via3 [expr {$x - 0.85}] 22.15 [expr {$x + 0.85}] 24.25
    foreach yt {4.6 27.25} {
        foreach kind {via1 via2 via3} {
            via $kind [expr {$x - 0.4}] [expr {$yt - 0.1}] [expr {$x + 0.4}] [expr {$yt + 0.1}]
        }
    }
}

# SUBSTRATE RING
# p+ ring round the block 0.3 um outside every n-well, and a strip across it between the
# follower row and the current sources, so the follower wells are ringed on every side.
proc substrate_tie {x0 y0 x1 y1} {
    rect psd $x0 $y0 $x1 $y1
    rect psc [expr {$x0 + 0.07}] [expr {$y0 + 0.07}] [expr {$x1 - 0.07}] [expr {$y1 - 0.07}]
    rect metal1 $x0 $y0 $x1 $y1
}
substrate_tie -15.07 [expr {$bottom - 0.6}] 15.07 [expr {$bottom - 0.3}]
substrate_tie -15.07 28.01 15.07 28.31
substrate_tie -15.07 [expr {$bottom - 0.6}] -14.77 28.31
substrate_tie 14.77 [expr {$bottom - 0.6}] 15.07 28.31

# The gate stubs cross the strip on metal1, so its metal1 and contacts stop 0.22 um
# short of each stub and the p+ underneath carries the strip through.
rect psd -14.77 3.1 14.77 3.4
set stubs $halves
# The end contacts keep 0.3 um from the ring's own column (Cnt.b).
set left -14.77
foreach x [concat $stubs 14.77] {
    set right [expr {$x eq 14.77 ? $x : $x - 0.37}]
    set first [expr {$left == -14.77 ? $left + 0.3 : $left + 0.07}]
    set last [expr {$x eq 14.77 ? $right - 0.3 : $right - 0.07}]
    rect psc $first 3.17 $last 3.33
    rect metal1 $left 3.1 $right 3.4
    set left [expr {$x + 0.37}]
}

# ring to the VSS bar at both sides
rect metal4 -15.07 -2.0 15.07 -0.3
foreach x {-14.92 14.92} {
    foreach kind {via1 via2 via3} {
        via $kind [expr {$x - 0.1}] -1.9 [expr {$x + 0.1}] -0.4
    }
}

# PORTS
pin VDD metal4 0 27.65
pin VSS metal4 0 -1.93
pin G1 metal2 -13.0 2.9
pin G2 metal2 13.0 3.6
pin VBP metal2 -14.0 15.92
pin S1 metal4 [lindex $halves 0] 8.0
pin S2 metal4 [lindex $halves 2] 8.0

save sense_pair
gds write sense_pair.gds
quit -noprompt
