load input_switches -silent

# HELPERS
# A kit NMOS is placed with the centre of its diffusion at x y. The gate contacts add
# 0.37 um below the diffusion when drawn at the bottom, and the poly end 0.18 um otherwise.
proc place {name params x y} {
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_lv_nmos $name {*}$params
    select cell $name
    lassign [box values] x0 y0 x1
    set foot [expr {[dict get $params botc] ? 0.37 : 0.18}]
    set yc [expr {$y0 + $foot + [dict get $params w] / 2.0}]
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
# The tap half is drawn above y = 0 and the reference half is its mirror image below,
# so every y of the tap half is given once and taken with the sign of the half.
set left 0.9                            ;# pin edge
set right 23.0
set pitch 0.51
set y_series 4.55                       ;# series row, diffusion centre
set y_shunt 1.5                         ;# shunt row, diffusion centre
set y_mid 3.75                          ;# MID bar
set y_out 5.35                          ;# TAP, REF, G1 and G2 bars
set y_gate 6.02                         ;# CAL_N and REF_ON
set y_shunt_gate 2.72                   ;# CAL and REF_SHUNT
set y_tie 6.65
set x_first 5.8                         ;# MST1 and MSR1
set x_second 15.26                      ;# MST2 and MSR2
set x_shunt 10.53
set x_short {20.6 21.8}

set nmos [dict merge [sg13g2::sg13_lv_nmos_defaults] {l 0.13 viasrc 0 viadrn 0 viagate 0}]
set series [dict merge $nmos {w 2.5 nf 16}]
set shunt [dict merge $nmos {w 2 nf 4}]

# strip k of a device of nf fingers centred at x
proc strip {x nf k} {
    return [expr {$x + ($k - $nf / 2.0) * 0.51}]
}

# TWO HALVES
# Even strips of a series switch are its outer diffusions. MST1 has TAP there and MID
# inside, MST2 has MID there and G1 inside, so each half keeps its smaller junction on
# the side nearer the gate. The copy below takes REF, MID_REF and G2 in the same places.
foreach side {1 -1} suffix {T R} {
    set contacts [expr {$side > 0 ? {topc 1 botc 0} : {topc 0 botc 1}}]
    place MS${suffix}1 [dict merge $series $contacts] $x_first [expr {$side * $y_series}]
    place MS${suffix}2 [dict merge $series $contacts] $x_second [expr {$side * $y_series}]
    place MS[expr {$side > 0 ? "H" : "RH"}] [dict merge $shunt $contacts] $x_shunt [expr {$side * $y_shunt}]

    # gate bars, out to the pin edge
    set yg [expr {$side * $y_gate}]
    rect metal1 $left [expr {$yg - 0.1}] [expr {[strip $x_second 16 16] + 0.13}] [expr {$yg + 0.1}]
    set ys [expr {$side * $y_shunt_gate}]
    rect metal1 $left [expr {$ys - 0.1}] [expr {[lindex $x_short 1] + 0.13}] [expr {$ys + 0.1}]

    # outer and inner bars of the series row on metal2
    set ym [expr {$side * $y_mid}]
    set yo [expr {$side * $y_out}]
    rect metal2 [expr {[strip $x_first 16 0] - 0.1}] [expr {$ym - 0.15}] [expr {[strip $x_second 16 16] + 0.1}] [expr {$ym + 0.15}]
    rect metal2 $left [expr {$yo - 0.15}] [expr {[strip $x_first 16 16] + 0.1}] [expr {$yo + 0.15}]
    rect metal2 [expr {[strip $x_second 16 1] - 0.1}] [expr {$yo - 0.15}] $right [expr {$yo + 0.15}]
    for {set k 0} {$k <= 16} {incr k} {
        via via1 [strip $x_first 16 $k] [expr {$k % 2 ? $ym : $yo}]
        via via1 [strip $x_second 16 $k] [expr {$k % 2 ? $yo : $ym}]
    }

    # shunt strips, the outer ones down to the REF rail and the inner ones up to MID
    set yd [expr {$side * ($y_shunt - 0.9)}]
    for {set k 0} {$k <= 4} {incr k} {
        set xs [strip $x_shunt 4 $k]
        if {$k % 2 == 0} {
            rect metal1 [expr {$xs - 0.13}] [expr {$side * 0.2}] [expr {$xs + 0.13}] $yd
        } else {
            via via1 $xs [expr {$side * $y_shunt}]
            rect metal2 [expr {$xs - 0.1}] [expr {$side * ($y_shunt - 0.1)}] [expr {$xs + 0.1}] $ym
        }
    }

    # substrate tie along the outer edge
    set yt [expr {$side * $y_tie}]
    rect psd 0 [expr {$yt - 0.15}] $right [expr {$yt + 0.15}]
    rect psc 0.07 [expr {$yt - 0.08}] [expr {$right - 0.07}] [expr {$yt + 0.08}]
    rect metal1 0 [expr {$yt - 0.15}] $right [expr {$yt + 0.15}]
    via via1 0.3 $yt
    via via2 0.3 $yt
    rect metal2 0.2 [expr {$yt - 0.4}] 0.4 [expr {$yt + 0.4}]
}

# REF RAIL
# REF runs along the centre line between the two shunts and up the pin edge to MSR1.
rect metal1 $left -0.2 [expr {[strip $x_shunt 4 4] + 0.13}] 0.2
via via1 1.05 0
rect metal2 $left 0.2 1.2 [expr {-$y_out}]

# CALIBRATION SHORT
# MSC is split into two single fingers facing opposite ways, so that G1 and G2 each get
# one outer diffusion of each. The REF_SHUNT line runs on to the same end as CAL, so
# the G1 and G2 bars see the same neighbours.
set short [dict merge $nmos {w 2 nf 1 topc 1 botc 1}]
foreach x $x_short name {msc0 msc1} upper {0 1} {
    place $name $short $x 0
    set x_g1 [strip $x 1 $upper]
    set x_g2 [strip $x 1 [expr {1 - $upper}]]
    via via1 $x_g1 0.5
    rect metal2 [expr {$x_g1 - 0.1}] 0.4 [expr {$x_g1 + 0.1}] $y_out
    via via1 $x_g2 -0.5
    rect metal2 [expr {$x_g2 - 0.1}] -0.4 [expr {$x_g2 + 0.1}] [expr {-$y_out}]
}
set x_bar0 [expr {[lindex $x_short 0] - 0.13}]
set x_bar1 [expr {[lindex $x_short 1] + 0.13}]
rect metal1 $x_bar0 1.12 $x_bar1 1.32
rect metal1 $x_bar0 -1.32 $x_bar1 -1.12
set x_join [expr {([lindex $x_short 0] + [lindex $x_short 1]) / 2.0}]
rect metal1 [expr {$x_join - 0.13}] 1.12 [expr {$x_join + 0.13}] $y_shunt_gate

# SUPPLIES
# VSS strap on metal3 joining both ties at the pin edge. VDD has no device here and is
# only carried through for the level above.
rect metal3 0 [expr {-$y_tie - 0.15}] 0.6 [expr {$y_tie + 0.15}]
rect metal1 0 7.05 $right 7.35

# PORTS
pin VDD metal1 [expr {$right / 2.0}] 7.2
pin VSS metal1 [expr {$right / 2.0}] $y_tie
pin TAP metal2 1.2 $y_out
pin REF metal2 1.05 -2.0
pin G1 metal2 [expr {$right - 0.3}] $y_out
pin G2 metal2 [expr {$right - 0.3}] [expr {-$y_out}]
pin CAL metal1 1.2 $y_shunt_gate
pin CAL_N metal1 1.2 $y_gate
pin REF_ON metal1 1.2 [expr {-$y_gate}]
pin REF_SHUNT metal1 1.2 [expr {-$y_shunt_gate}]

save input_switches
gds write input_switches.gds
quit -noprompt
