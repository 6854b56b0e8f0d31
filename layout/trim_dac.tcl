load trim_dac -silent

# HELPERS
# A kit PMOS is placed with the centre of its diffusion at x y. The generated cell ends
# 0.31 um of n-well beyond the diffusion on the side without gate contacts.
proc place {name params x y} {
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_lv_pmos $name {*}$params
    select cell $name
    lassign [box values] x0 y0 x1 y1
    set half [expr {[dict get $params w] / 2.0}]
    if {[dict get $params topc]} {
        set yc [expr {$y0 + 0.31 + $half}]
    } else {
        set yc [expr {$y1 - 0.31 - $half}]
    }
    move [format %.3f [expr {$x - ($x0 + $x1) / 2.0}]]um [format %.3f [expr {$y - $yc}]]um
    select clear
}

proc rect {layer x0 y0 x1 y1} {
    box values [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
    paint $layer
}

# The kit's via procedures read the box in internal units. via1 takes the direction of
# its metal1 pad (horz is the default), via2 and via3 grow metal2 and metal4 north-south.
proc via {kind x y args} {
    box values [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    units internal
    sg13g2::${kind}_draw {*}$args
    units microns noprint
}

proc pin {name layer x y} {
    box values $x $y $x $y
    label $name c $layer
    port make
}

# FLOOR PLAN
set left -12.6                          ;# pin edge
set y_tie 0.4
set y_k 4.8                             ;# S2 switch row
set y_mid 6.0                           ;# n-well tie between the switch rows
set y_a 7.2                             ;# S1 switch row
set y_array 11.4                        ;# bottom dummy row
set pitch_x 1.6
set pitch_y 1.8

# UNIT ARRAY
# Bit of each unit, top row first. Bit 5 takes every other place, every bit is
# point-symmetric about the centre, and bit 0 (0) and the centre unit (C) share the middle.
set plan {
    4 5 2 5 4 5 3 5
    5 4 5 4 5 3 5 2
    4 5 4 5 3 5 1 5
    5 4 5 0 5 4 5 3
    3 5 4 5 C 5 4 5
    5 1 5 3 5 4 5 4
    2 5 3 5 4 5 4 5
    5 3 5 4 5 2 5 4
}
set unit [dict merge [sg13g2::sg13_lv_pmos_defaults] {w 0.7 l 0.5 nf 1 botc 0 viasrc 0 viadrn 0 viagate 0}]

# drain tracks from the row's centre, the last one for the row's single lower bit
set track [dict create N5 0.63 N4 0.21 N3 -0.21]
set other -0.63
set nets {N5 N4 N3 N2 N1 N0 NC}
set column [dict create]
foreach net $nets k {0 1 2 3 4 5 6} {
    dict set column $net [expr {16.3 + 0.42 * $k}]
}
set reach [dict create]

for {set row 0} {$row < 10} {incr row} {
    set y [expr {$y_array + $row * $pitch_y}]
    set start [dict create]
    for {set col 0} {$col < 10} {incr col} {
        set x [expr {$col * $pitch_x}]
        place u${row}_$col $unit $x $y

        # dummy ring, every terminal on VDD
        if {$row < 1 || $row > 8 || $col < 1 || $col > 8} {
            rect metal1 [expr {$x - 0.57}] [expr {$y - 0.66}] [expr {$x + 0.57}] [expr {$y + 0.65}]
            continue
        }
        set net N[lindex $plan [expr {(8 - $row) * 8 + $col - 1}]]
        set offset [expr {[dict exists $track $net] ? [dict get $track $net] : $other}]
        set ty [expr {$y + $offset}]
        set xd [expr {$x + 0.44}]

        # source down to the rail, drain to its track on a metal2 stub of at least minimum area
        rect metal1 [expr {$x - 0.57}] [expr {$y - 0.66}] [expr {$x - 0.31}] [expr {$y - 0.28}]
        via via1 $xd $y
        set low [expr {min($y, $ty) - 0.145}]
        set high [expr {max($y, $ty) + 0.145}]
        if {$high - $low < 0.72} {
            set middle [expr {($low + $high) / 2.0}]
            set low [expr {$middle - 0.36}]
            set high [expr {$middle + 0.36}]
        }
        rect metal2 [expr {$xd - 0.1}] $low [expr {$xd + 0.1}] $high
        via via2 $xd $ty
        if {![dict exists $start $net] || $xd < [lindex [dict get $start $net] 0]} {
            dict set start $net [list $xd $ty]
        }
    }

    # VDD rail, run on to the ties at both sides
    rect metal1 -1.35 [expr {$y - 0.66}] 15.75 [expr {$y - 0.46}]
    if {$row < 1 || $row > 8} continue

    # VBP rail over the gate contacts, taken to the VBP column over the left dummies
    rect metal1 1.37 [expr {$y + 0.47}] 13.03 [expr {$y + 0.67}]
    via via1 1.6 [expr {$y + 0.57}]
    rect metal2 -0.1 [expr {$y + 0.47}] 1.7 [expr {$y + 0.67}]

    # drain tracks on metal3 to the net columns on metal4
    dict for {net spot} $start {
        lassign $spot xd ty
        set xc [dict get $column $net]
        rect metal3 $xd [expr {$ty - 0.1}] $xc [expr {$ty + 0.1}]
        via via3 $xc $ty
        if {![dict exists $reach $net] || $ty > [dict get $reach $net]} {
            dict set reach $net $ty
        }
    }
}

# VBP column, out to the left edge along the bottom dummy row
set top [expr {$y_array + 8 * $pitch_y}]
rect metal2 -0.1 [expr {$y_array + 0.47}] 0.1 [expr {$top + 0.67}]
rect metal2 $left [expr {$y_array + 0.47}] 0.1 [expr {$y_array + 0.67}]

# n-well ties at both sides of the array
set rail_low [expr {$y_array - 0.66}]
set rail_high [expr {$y_array + 9 * $pitch_y - 0.46}]
foreach x {-1.2 15.6} {
    rect metal1 [expr {$x - 0.15}] $rail_low [expr {$x + 0.15}] $rail_high
    rect nsd [expr {$x - 0.15}] $rail_low [expr {$x + 0.15}] $rail_high
    rect nsc [expr {$x - 0.08}] [expr {$rail_low + 0.07}] [expr {$x + 0.08}] [expr {$rail_high - 0.07}]
}

# STEERING SWITCHES
# One slot per bit: fingers, then the S1 row's device and gate, then the S2 row's.
# The S1 row mirrors the S2 row about the n-well tie between them, so that both outputs
# see the same drains and wiring. MAD is the off switch that matches MAC on S1.
set slots {
    N5 32 MA5 D5_N MK5 D5
    N4 16 MA4 D4_N MK4 D4
    N3 8  MA3 D3_N MK3 D3
    N2 4  MA2 D2_N MK2 D2
    N1 2  MA1 D1_N MK1 D1
    N0 1  MA0 D0_N MK0 D0
    NC 1  MAD VDD  MAC SHIFT_N
    NC 1  {}  {}   MKC SHIFT
}
set lines_a {D5_N D4_N D3_N D2_N D1_N D0_N}
set lines_k {D5 D4 D3 D2 D1 D0 SHIFT_N SHIFT}
set switch [dict merge [sg13g2::sg13_lv_pmos_defaults] {w 0.3 l 0.13 viasrc 0 viadrn 0 viagate 0}]
set finger 0.51
set gap 0.5
set x_switch -10.7

# rows: centre, side of the gate contacts and first control line
set rows [list a $y_a 1 [expr {$y_a + 0.9}] k $y_k -1 [expr {$y_k - 0.9}]]
set line_y [dict create]
foreach {side y s first} $rows {
    foreach name [set lines_$side] {
        dict set line_y $name $first
        set first [expr {$first + $s * 0.42}]
    }
}

set x $x_switch
set segment [dict create]
set drop [dict create]
set rail_end $x
foreach {net fingers device_a gate_a device_k gate_k} $slots {
    set width [expr {$fingers * $finger + 0.3}]
    set xc [expr {$x + $width / 2.0}]
    foreach {side y s first} $rows {
        set device [set device_$side]
        set gate [set gate_$side]
        if {$device eq ""} continue
        set params [dict merge $switch [list nf $fingers topc [expr {$s > 0}] botc [expr {$s < 0}]]]
        place $device $params $xc $y

        # gate bar over the contacts, then up or down to its control line
        set bar [expr {($fingers - 1) * $finger / 2.0 + 0.13}]
        rect metal1 [expr {$xc - $bar}] [expr {$y + $s * 0.29}] [expr {$xc + $bar}] [expr {$y + $s * 0.45}]
        if {$gate ne "VDD"} {
            set ly [dict get $line_y $gate]
            rect metal1 [expr {$xc - 0.15}] [expr {$y + $s * 0.29}] [expr {$xc + 0.15}] [expr {$ly + $s * 0.15}]
            via via1 $xc $ly vert
        }

        # strips: even ones are the bit's node, odd ones the output
        for {set i 0} {$i <= $fingers} {incr i} {
            set xs [expr {$xc + ($i - $fingers / 2.0) * $finger}]
            rect metal1 [expr {$xs - 0.13}] [expr {$y - $s * 0.35}] [expr {$xs + 0.13}] $y
            if {$i % 2 == 0 && $device eq "MAD"} {
                # VDD source down to the tie, gate joined to it above the strip
                rect metal1 [expr {$xs - 0.13}] $y_mid [expr {$xs + 0.13}] [expr {$y + 0.45}]
                rect metal1 [expr {$xs - 0.13}] [expr {$y + 0.29}] [expr {$xc + 0.13}] [expr {$y + 0.45}]
                continue
            }
            via via1 $xs $y
            if {$i % 2 == 0} {
                rect metal2 [expr {$xs - 0.1}] [expr {$y - $s * 0.145}] [expr {$xs + 0.1}] [expr {$y + $s * 0.575}]
                via via2 $xs $y
                set key $side$net
                set x0 [expr {[dict exists $segment $key] ? [lindex [dict get $segment $key] 0] : $xs}]
                dict set segment $key [list $x0 $xs $y]
                if {![dict exists $drop $net]} {
                    dict set drop $net $xs
                }
            } elseif {$device eq "MKC"} {
                # drain to the substrate tie, right of the control lines
                set xv [expr {$xs + 0.6}]
                rect metal2 $xs [expr {$y - 0.1}] [expr {$xv + 0.1}] [expr {$y + 0.1}]
                rect metal2 [expr {$xv - 0.1}] $y_tie [expr {$xv + 0.1}] $y
                via via1 $xv $y_tie
            } else {
                rect metal2 [expr {$xs - 0.1}] [expr {$y + $s * 0.145}] [expr {$xs + 0.1}] [expr {$y - $s * 0.55}]
                set rail_end [expr {max($rail_end, $xs + 0.1)}]
            }
        }
    }
    set x [expr {$x + $width + $gap}]
}
set x_right [expr {$x - $gap}]

# output rails, mirrored about the tie
rect metal2 $left [expr {$y_a - 0.85}] $rail_end [expr {$y_a - 0.55}]
rect metal2 $left [expr {$y_k + 0.55}] $rail_end [expr {$y_k + 0.85}]

# control lines, the S2 row's ending short of MKC's drain
set end_k [expr {$x_right - 0.5}]
foreach name $lines_a {
    set ly [dict get $line_y $name]
    rect metal2 $left [expr {$ly - 0.1}] $x_right [expr {$ly + 0.1}]
}
foreach name $lines_k {
    set ly [dict get $line_y $name]
    rect metal2 $left [expr {$ly - 0.1}] $end_k [expr {$ly + 0.1}]
}

# BIT NODES
# Each net comes down its metal4 column beside the array, crosses over the S1 row's
# control lines on metal3 and drops on metal4 through both switch rows. A one-finger
# switch gets a segment stretched to metal3's minimum area.
foreach {key span} $segment {
    lassign $span x0 x1 y
    set middle [expr {($x0 + $x1) / 2.0}]
    set half [expr {max(($x1 - $x0) / 2.0, 0.36)}]
    rect metal3 [expr {$middle - $half}] [expr {$y - 0.1}] [expr {$middle + $half}] [expr {$y + 0.1}]
}
foreach net $nets k {0 1 2 3 4 5 6} {
    set yc [expr {$y_a + 0.6 + 0.42 * $k}]
    set xc [dict get $column $net]
    set xd [dict get $drop $net]
    rect metal4 [expr {$xc - 0.1}] $yc [expr {$xc + 0.1}] [dict get $reach $net]
    via via3 $xc $yc
    rect metal3 $xc [expr {$yc - 0.1}] $xd [expr {$yc + 0.1}]
    via via3 $xd $yc
    rect metal4 [expr {$xd - 0.1}] $y_k [expr {$xd + 0.1}] $yc
    foreach side {a k} {
        if {[dict exists $segment $side$net]} {
            via via3 $xd [lindex [dict get $segment $side$net] 2]
        }
    }
}

# SUPPLIES
# n-well tie between the switch rows, and its VDD strap to the array's bottom rail
set x_well0 [expr {$x_switch - 0.6}]
set x_well1 [expr {$x_right + 0.6}]
rect nsd [expr {$x_switch - 0.3}] [expr {$y_mid - 0.15}] [expr {$x_right + 0.3}] [expr {$y_mid + 0.15}]
rect nsc [expr {$x_switch - 0.23}] [expr {$y_mid - 0.08}] [expr {$x_right + 0.23}] [expr {$y_mid + 0.08}]
rect metal1 -12.15 [expr {$y_mid - 0.15}] [expr {$x_right + 0.3}] [expr {$y_mid + 0.15}]
rect metal1 -12.15 [expr {$y_mid - 0.15}] -11.85 [expr {$y_array - 0.46}]
rect metal1 -12.15 [expr {$y_array - 0.66}] -1.35 [expr {$y_array - 0.46}]

# substrate tie under the S2 row's control lines
rect metal1 $left [expr {$y_tie - 0.15}] [expr {$x_right + 0.6}] [expr {$y_tie + 0.15}]
rect psd $x_switch [expr {$y_tie - 0.15}] [expr {$x_right + 0.6}] [expr {$y_tie + 0.15}]
rect psc [expr {$x_switch + 0.07}] [expr {$y_tie - 0.08}] [expr {$x_right + 0.53}] [expr {$y_tie + 0.08}]

# one n-well for the array and both switch rows
rect nwell $x_well0 [expr {$y_k - 0.8}] [expr {max($x_well1, 16.0)}] [expr {$y_array + 9 * $pitch_y + 0.8}]

# PORTS
set pin_x [expr {$left + 0.15}]
pin VDD metal1 -12.0 $y_mid
pin VSS metal1 $pin_x $y_tie
pin VBP metal2 $pin_x [expr {$y_array + 0.57}]
pin S1 metal2 $pin_x [expr {$y_a - 0.7}]
pin S2 metal2 $pin_x [expr {$y_k + 0.7}]
foreach name [concat $lines_a $lines_k] {
    pin $name metal2 $pin_x [dict get $line_y $name]
}

save trim_dac
gds write trim_dac.gds
quit -noprompt
