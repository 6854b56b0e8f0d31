load comparator -silent

# HELPERS
# A device is placed by the origin of its generated cell, which sits on the centre of its fingers.
proc place {name generator params x y} {
    box values 0 0 0 0
    magic::gencell $generator $name {*}$params
    set def [instance list celldef $name]
    select cell $name
    delete
    box values $x $y $x $y
    getcell $def child 0 0 parent $x $y
    identify $name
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

# via1 to via3 stacked on one spot, from metal1 up to the given metal
# Short stacks get their metal2 and metal3 stretched to the minimum area.
proc stack {x y0 y1 {top 3}} {
    set kinds [lrange {via1 via2 via3} 0 [expr {$top - 2}]]
    foreach kind $kinds {
        via $kind [expr {$x - 0.1}] $y0 [expr {$x + 0.1}] $y1
    }
    set middle [expr {($y0 + $y1) / 2.0}]
    set low [expr {min($y0 - 0.05, $middle - 0.25)}]
    set high [expr {max($y1 + 0.05, $middle + 0.25)}]
    foreach layer [lrange {metal2 metal3} 0 [expr {$top - 3}]] {
        rect $layer [expr {$x - 0.15}] $low [expr {$x + 0.15}] $high
    }
}

proc pin {name layer x y} {
    box values $x $y $x $y
    label $name c $layer
    port make
}

proc name {net layer x y} {
    box values $x $y $x $y
    label $net c $layer
}

proc tie {kind x0 y0 x1 y1} {
    set implant [dict get {n nsd p psd} $kind]
    set contact [dict get {n nsc p psc} $kind]
    rect $implant $x0 $y0 $x1 $y1
    rect $contact [expr {$x0 + 0.07}] [expr {$y0 + 0.07}] [expr {$x1 - 0.07}] [expr {$y1 - 0.07}]
    rect metal1 $x0 $y0 $x1 $y1
}

# x of strip i of a device centred on x, with nf fingers of length l
proc strip {x l nf i} {
    return [expr {$x + ($i - $nf / 2.0) * ($l + 0.38)}]
}

set pmos [dict merge [sg13g2::sg13_lv_pmos_defaults] {viasrc 0 viadrn 0 viagate 0}]
set nmos [dict merge [sg13g2::sg13_lv_nmos_defaults] {viasrc 0 viadrn 0 viagate 0}]
set gates_up {botc 0}
set gates_down {topc 0}

# RAILS AND WELL
set vss_top 0.6
set vdd_bottom 30.5
tie p -25.8 0 36.8 $vss_top
tie n -21.0 $vdd_bottom 21.0 31.1
rect nwell -21.3 6.2 21.3 31.4
rect nwell -25.8 6.2 36.8 9.9
tie n -25.5 9.0 -21.0 9.6
tie n 21.0 9.0 36.5 9.6

# The local rails of the clock buffer and the logic reach the top rail through metal4 at both sides.
foreach x {-20.5 20.5} {
    rect metal4 [expr {$x - 0.5}] 9.0 [expr {$x + 0.5}] 31.1
    stack $x 9.1 9.5 4
    stack $x 30.6 31.0 4
}
rect metal1 -21.0 9.0 -20.0 9.6
rect metal1 20.0 9.0 21.0 9.6

# INPUT PAIR
# Two rows of four units, M1 as A and M2 as B: A B B A over B A A B, so both sides share one
# centroid in x and in y. A dummy closes each row end. Each unit has its source on the five
# outer and even strips and its drain on the four odd ones. Three metal3 bars cross each row,
# TAIL and then XP and XN side by side over the same length. The lower row swaps XP with XN
# and INP with INN, so that each drain and each gate line lies next to TAIL and to the other
# side's lines for the same length.
set unit_w 5
set unit_l 0.5
set unit [dict merge $pmos $gates_up [list w $unit_w l $unit_l nf 8]]
set unit_dummy [dict merge $pmos $gates_up [list w $unit_w l $unit_l nf 2]]
set pair_x {-12 -4 4 12}
set rows [dict create \
    upper {y 21.0 order {M1A M2A M2B M1B} INP 24.45 INN 25.15 XP -0.8 XN 0.8} \
    lower {y 13.8 order {M2C M1C M1D M2D} INP 17.95 INN 17.25 XP 0.8 XN -0.8}]

foreach row {upper lower} {
    set y [dict get $rows $row y]
    set tail_bar [list [expr {$y - 2.4}] [expr {$y - 1.2}]]
    set xp_bar [list [expr {$y + [dict get $rows $row XP]}] [expr {$y + [dict get $rows $row XP] + 1.2}]]
    set xn_bar [list [expr {$y + [dict get $rows $row XN]}] [expr {$y + [dict get $rows $row XN] + 1.2}]]
    foreach {net bar} [list TAIL $tail_bar XP $xp_bar XN $xn_bar] {
        lassign $bar b0 b1
        rect metal3 -16.0 $b0 16.0 $b1
    }

    foreach name [dict get $rows $row order] x $pair_x {
        place $name sg13g2::sg13_lv_pmos $unit $x $y
        set drain_bar [expr {[string index $name 1] eq "1" ? $xp_bar : $xn_bar}]
        lassign $tail_bar t0 t1
        lassign $drain_bar d0 d1
        for {set i 0} {$i <= 8} {incr i} {
            if {$i % 2 == 0} {
                stack [strip $x $unit_l 8 $i] [expr {$t0 + 0.1}] [expr {$t1 - 0.1}]
            } else {
                stack [strip $x $unit_l 8 $i] [expr {$d0 + 0.1}] [expr {$d1 - 0.1}]
            }
        }

        # gate bar and its stub up to INP or INN
        set pads [expr {$y + $unit_w / 2.0 + 0.045}]
        rect metal1 [expr {$x - 3.30}] $pads [expr {$x + 3.30}] [expr {$pads + 0.355}]
        set line [dict get $rows $row [expr {[string index $name 1] eq "1" ? "INP" : "INN"}]]
        rect metal1 [expr {$x - 0.15}] $pads [expr {$x + 0.15}] [expr {$line + 0.15}]
        via via1 [expr {$x - 0.1}] [expr {$line - 0.1}] [expr {$x + 0.1}] [expr {$line + 0.1}]
    }

    # gate lines, both the full width of the row
    foreach net {INP INN} {
        set line [dict get $rows $row $net]
        rect metal2 -19.8 [expr {$line - 0.15}] 19.8 [expr {$line + 0.15}]
    }

    # dummies: strips, gate and well on VDD, joined to the metal4 strap at the side
    foreach x {-17.2 17.2} side {-1 1} {
        place d_${row}_$side sg13g2::sg13_lv_pmos $unit_dummy $x $y
        set top [expr {$y + $unit_w / 2.0 + 0.4}]
        rect metal1 [expr {$x - 1.01}] [expr {$y + 1.2}] [expr {$x + 1.01}] $top
        set outer [expr {$side * 20.5}]
        rect metal1 [expr {min($x, $outer)}] [expr {$y + 1.4}] [expr {max($x, $outer)}] [expr {$y + 2.0}]
        stack $outer [expr {$y + 1.5}] [expr {$y + 1.9}] 4
    }
}

# INP on the left and INN on the right join the two rows on metal3
foreach net {INP INN} x {-19.5 19.5} {
    set low [dict get $rows lower $net]
    set high [dict get $rows upper $net]
    rect metal3 [expr {$x - 0.2}] [expr {$low - 0.15}] [expr {$x + 0.2}] [expr {$high + 0.15}]
    foreach line [list $low $high] {
        via via2 [expr {$x - 0.1}] [expr {$line - 0.1}] [expr {$x + 0.1}] [expr {$line + 0.1}]
    }
}

# TAIL AND CAPACITORS
# Gates face down, so every strip runs straight up into the VDD rail.
set cap [dict merge $pmos $gates_down {w 4 l 2 nf 5}]
set tail [dict merge $pmos $gates_down {w 2 l 0.13 nf 4}]
set cap_y 28.0
set tail_y 29.0
foreach name {M21 M22} x {-8.5 8.5} {
    place $name sg13g2::sg13_lv_pmos $cap $x $cap_y
    for {set i 0} {$i <= 5} {incr i} {
        set xs [strip $x 2 5 $i]
        rect metal1 [expr {$xs - 0.13}] 29.9 [expr {$xs + 0.13}] $vdd_bottom
    }
    rect metal1 [expr {$x - 5.74}] 25.6 [expr {$x + 5.74}] 25.955
}
place M0 sg13g2::sg13_lv_pmos $tail 0 $tail_y
foreach i {0 2 4} {
    set xs [strip 0 0.13 4 $i]
    rect metal1 [expr {$xs - 0.13}] 29.9 [expr {$xs + 0.13}] $vdd_bottom
}
rect metal3 -1.2 28.3 1.2 29.9
foreach i {1 3} {
    stack [strip 0 0.13 4 $i] 28.4 29.8
}
rect metal1 -0.895 27.6 0.895 27.955

# TAIL strap down the centre line to both pair rows
rect metal4 -0.5 11.4 0.5 29.9
via via3 -0.4 28.4 0.4 29.8
foreach row {upper lower} {
    set y [dict get $rows $row y]
    via via3 -0.4 [expr {$y - 2.3}] 0.4 [expr {$y - 1.3}]
}

# LATCH
# M3 over M5 on the XP side and M4 over M6 on the XN side, mirrored about the centre line.
# The gates of each column face each other and are joined in the gap, where the OUTP and
# OUTN lines cross both columns side by side. The lines swap places on the centre line, so
# that over each column the lower line is that column's gate net and the upper one its
# drain net, and both sides see the same neighbours.
set latch_p [dict merge $pmos $gates_down {w 4 l 0.25 nf 8}]
set latch_n [dict merge $nmos $gates_up {w 2 l 1 nf 8}]
set latch_p_y 8.5
set latch_n_y 4.4
set lower_line 5.65
set upper_line 6.25
foreach side {-1 1} p_name {M3 M4} n_name {M5 M6} {
    set x [expr {$side * 6.2}]
    place $p_name sg13g2::sg13_lv_pmos $latch_p $x $latch_p_y
    place $n_name sg13g2::sg13_lv_nmos $latch_n $x $latch_n_y

    # PMOS: sources to the XP or XN bar, drains to the output bar under it
    rect metal3 [expr {$x - 2.8}] 6.8 [expr {$x + 2.8}] 8.3
    for {set i 0} {$i <= 8} {incr i} {
        set xs [strip $x 0.25 8 $i]
        if {$i % 2 == 0} {
            stack $xs 8.9 10.3
        } else {
            stack $xs 6.9 8.2
        }
    }

    # NMOS: sources down to VSS, drains to the output bar
    for {set i 0} {$i <= 8} {incr i} {
        set xs [strip $x 1 8 $i]
        if {$i % 2 == 0} {
            rect metal1 [expr {$xs - 0.13}] $vss_top [expr {$xs + 0.13}] 3.5
        } else {
            stack $xs 3.6 5.0
        }
    }

    # gates of the column in one piece
    rect metal1 [expr {$x - 5.31}] 5.445 [expr {$x + 5.31}] 5.8
    rect metal1 [expr {$x - 2.335}] 5.445 [expr {$x + 2.335}] 6.455

    # drain strap: PMOS bar, NMOS bar and the line of this column's output
    set strap [expr {$x + $side * 1.5}]
    rect metal4 [expr {$strap - 0.4}] 3.5 [expr {$strap + 0.4}] 8.3
    via via3 [expr {$strap - 0.3}] 6.9 [expr {$strap + 0.3}] 8.2
    via via3 [expr {$strap - 0.3}] 3.6 [expr {$strap + 0.3}] 5.0
    rect metal3 [expr {$strap - 0.3}] [expr {$upper_line - 0.15}] [expr {$strap + 0.3}] [expr {$upper_line + 0.15}]
    via via2 [expr {$strap - 0.2}] [expr {$upper_line - 0.1}] [expr {$strap + 0.2}] [expr {$upper_line + 0.1}]
    via via3 [expr {$strap - 0.2}] [expr {$upper_line - 0.1}] [expr {$strap + 0.2}] [expr {$upper_line + 0.1}]

    # gates take the other side's output
    via via1 [expr {$x - 0.3}] [expr {$lower_line - 0.1}] [expr {$x + 0.3}] [expr {$lower_line + 0.1}]
}

# output bars of the NMOS run out to the output resets
rect metal3 -13.1 3.5 -1.9 5.1
rect metal3 1.9 3.5 13.1 5.1

# OUTP and OUTN lines, equal and side by side, out to the logic
# Past the latch they climb clear of the reset gates before running on, because the clock
# on those gates would couple into one line more than into the other.
set outn_high 7.0
set outp_high 7.6
rect metal2 -8.2 [expr {$lower_line - 0.15}] -0.45 [expr {$lower_line + 0.15}]
rect metal2 -8.2 [expr {$upper_line - 0.15}] 0.15 [expr {$upper_line + 0.15}]
rect metal2 -0.15 [expr {$lower_line - 0.15}] 0.15 [expr {$upper_line + 0.15}]
rect metal2 -0.15 [expr {$lower_line - 0.15}] 11.2 [expr {$lower_line + 0.15}]
rect metal2 0.45 [expr {$upper_line - 0.15}] 10.6 [expr {$upper_line + 0.15}]
via via2 -0.7 [expr {$lower_line - 0.1}] -0.5 [expr {$lower_line + 0.1}]
via via2 0.5 [expr {$upper_line - 0.1}] 0.7 [expr {$upper_line + 0.1}]
rect metal3 -0.75 [expr {$lower_line - 0.15}] 0.75 [expr {$lower_line + 0.15}]
rect metal3 0.45 [expr {$lower_line - 0.15}] 0.75 [expr {$upper_line + 0.15}]
rect metal2 10.9 [expr {$lower_line - 0.15}] 11.2 [expr {$outn_high + 0.15}]
rect metal2 10.3 [expr {$upper_line - 0.15}] 10.6 [expr {$outp_high + 0.15}]
rect metal2 10.9 [expr {$outn_high - 0.15}] 19.8 [expr {$outn_high + 0.15}]
rect metal2 10.3 [expr {$outp_high - 0.15}] 20.4 [expr {$outp_high + 0.15}]

# XP and XN straps from the latch sources up through both pair rows to the capacitor gates
foreach side {-1 1} net {XP XN} {
    set x [expr {$side * 4.7}]
    rect metal3 [expr {min($side * 15.2, $side * 3.4)}] 8.8 [expr {max($side * 15.2, $side * 3.4)}] 10.4
    rect metal4 [expr {$x - 0.4}] 8.8 [expr {$x + 0.4}] 25.955
    via via3 [expr {$x - 0.3}] 8.9 [expr {$x + 0.3}] 10.3
    foreach row {upper lower} {
        set y [dict get $rows $row y]
        set bar [expr {$y + [dict get $rows $row $net]}]
        via via3 [expr {$x - 0.3}] [expr {$bar + 0.1}] [expr {$x + 0.3}] [expr {$bar + 1.1}]
    }
    stack $x 25.65 25.905 4
}

# RESETS
# M7 and M9 beside M5, M8 and M10 beside M6, their gates joined and dropped to the
# EVAL_N_BUF line under the latch.
set reset_x [dict create M7 -15 M9 -13 M8 15 M10 13]
place M7 sg13g2::sg13_lv_nmos [dict merge $nmos $gates_up {w 4 l 0.25 nf 1}] -15 3.3
place M8 sg13g2::sg13_lv_nmos [dict merge $nmos $gates_up {w 4 l 0.25 nf 1}] 15 3.3
place M9 sg13g2::sg13_lv_nmos [dict merge $nmos $gates_up {w 1 l 0.13 nf 1}] -13 4.4
place M10 sg13g2::sg13_lv_nmos [dict merge $nmos $gates_up {w 1 l 0.13 nf 1}] 13 4.4
rect metal2 -22.05 1.75 16.35 2.05
foreach side {-1 1} {
    set big [expr {$side * 15}]
    set small [expr {$side * 13}]

    # sources outside, down to VSS
    set big_source [expr {$big + $side * 0.315}]
    set small_source [expr {$small + $side * 0.255}]
    rect metal1 [expr {$big_source - 0.13}] $vss_top [expr {$big_source + 0.13}] 1.4
    rect metal1 [expr {$small_source - 0.13}] $vss_top [expr {$small_source + 0.13}] 4.0

    # M7/M8 drain up to the XP or XN bar on metal4
    set big_drain [expr {$big - $side * 0.315}]
    stack $big_drain 3.0 4.8 4
    rect metal4 [expr {$big_drain - 0.4}] 2.9 [expr {$big_drain + 0.4}] 10.4
    via via3 [expr {$big_drain - 0.3}] 8.9 [expr {$big_drain + 0.3}] 10.3

    # M9/M10 drain to the output bar
    stack [expr {$small - $side * 0.255}] 3.95 4.65

    # gates
    rect metal1 [expr {$small - 0.13}] 4.945 [expr {$small + 0.13}] 5.505
    rect metal1 [expr {min($big, $small) - 0.13}] 5.345 [expr {max($big, $small) + 0.13}] 5.505
    set drop [expr {$side * 16.2}]
    rect metal1 [expr {min($drop, $big) - 0.15}] 5.345 [expr {max($drop, $big) + 0.15}] 5.505
    rect metal1 [expr {$drop - 0.15}] 1.75 [expr {$drop + 0.15}] 5.505
    via via1 [expr {$drop - 0.1}] 1.8 [expr {$drop + 0.1}] 2.0
}

# EVAL_N_BUF up the left side to the tail gate
rect metal4 -18.4 1.75 -17.6 27.95
via via2 -18.2 1.8 -17.8 2.0
via via3 -18.2 1.8 -17.8 2.0
rect metal3 -18.4 1.75 -17.6 2.05
rect metal3 -18.4 27.65 -17.6 27.95
via via3 -18.2 27.7 -17.8 27.9
via via2 -18.2 27.7 -17.8 27.9
via via1 -0.8 27.7 -0.4 27.9

# The line runs on over M22 as far as over M21, so that the clock edge reaches XN as it reaches XP.
rect metal2 -18.4 27.65 18.4 27.95

# SMALL LOGIC
# Each column is one PMOS over one NMOS with their gates joined. Every output is a metal2
# line between the two drains, and every link between columns runs on a metal3 track,
# landing on a short metal1 arm to the left of the gate it drives.
proc column {name_p name_n x {wp 1} {wn 0.5} {nfp 1}} {
    global pmos nmos gates_up gates_down vss_top
    set yp [expr {6.5 + $wp / $nfp / 2.0}]
    set yn [expr {max(2.25 - $wn / 2.0, 1.1 + $wn / 2.0)}]
    place $name_p sg13g2::sg13_lv_pmos [dict merge $pmos $gates_down [list w [expr {$wp / $nfp}] l 0.13 nf $nfp]] $x $yp
    place $name_n sg13g2::sg13_lv_nmos [dict merge $nmos $gates_up [list w $wn l 0.13 nf 1]] $x $yn
    rect metal1 [expr {$x - 0.13}] [expr {$yn + $wn / 2.0 + 0.045}] [expr {$x + 0.13}] 6.455
    if {$nfp == 2} {
        rect metal1 [expr {$x - 0.385}] 6.295 [expr {$x + 0.385}] 6.455
    }
}

# source strips to the rails
proc to_vdd {x {top_of_strip 7.525}} {
    rect metal1 [expr {$x - 0.13}] $top_of_strip [expr {$x + 0.13}] 9.0
}
proc to_vss {x} {
    rect metal1 [expr {$x - 0.13}] $::vss_top [expr {$x + 0.13}] 1.8
}

# output of a column: metal2 from the NMOS drain up to the PMOS drain
proc output {x {yp 7.1} {yn 1.9}} {
    via via1 [expr {$x - 0.1}] [expr {$yn - 0.1}] [expr {$x + 0.1}] [expr {$yn + 0.1}]
    via via1 [expr {$x - 0.1}] [expr {$yp - 0.1}] [expr {$x + 0.1}] [expr {$yp + 0.1}]
    rect metal2 [expr {$x - 0.1}] [expr {$yn - 0.15}] [expr {$x + 0.1}] [expr {$yp + 0.15}]
}

# a metal3 track from an output line at x0 to the gate arm of the column at x1
proc track {x0 x1 y} {
    set arm [expr {$x1 - 0.6}]
    rect metal3 [expr {min($x0, $arm) - 0.15}] [expr {$y - 0.15}] [expr {max($x0, $arm) + 0.15}] [expr {$y + 0.15}]
    via via2 [expr {$x0 - 0.1}] [expr {$y - 0.1}] [expr {$x0 + 0.1}] [expr {$y + 0.1}]
    arm $x1 $y
}

proc arm {x y {top 3}} {
    set arm [expr {$x - 0.6}]
    rect metal1 [expr {$arm - 0.15}] [expr {$y - 0.15}] $x [expr {$y + 0.15}]
    stack $arm [expr {$y - 0.1}] [expr {$y + 0.1}] $top
}

set track_y {3.0 3.6 4.2 4.8}

# CLOCK BUFFER
set k1 -24.0
set k2 -22.4
column M23 M24 $k1
to_vdd [expr {$k1 - 0.255}]
to_vss [expr {$k1 - 0.255}]
output [expr {$k1 + 0.255}]
column M25 M26 $k2 4 2 2
to_vdd [expr {$k2 - 0.51}] 8.525
to_vdd [expr {$k2 + 0.51}] 8.525
rect metal1 [expr {$k2 - 0.385}] $vss_top [expr {$k2 - 0.125}] 1.3
track [expr {$k1 + 0.255}] $k2 [lindex $track_y 2]

# EVAL_N_BUF: the PMOS middle strip and the NMOS drain, into the line under the latch
via via1 [expr {$k2 - 0.1}] 7.0 [expr {$k2 + 0.1}] 7.2
via via1 [expr {$k2 + 0.155}] 1.8 [expr {$k2 + 0.355}] 2.0
rect metal2 [expr {$k2 - 0.1}] 6.95 [expr {$k2 + 0.6}] 7.25
rect metal2 [expr {$k2 + 0.35}] 1.75 [expr {$k2 + 0.6}] 7.25

# EVAL_N input, brought out to the left edge
arm $k1 [lindex $track_y 2] 2
rect metal2 -25.8 [expr {[lindex $track_y 2] - 0.15}] [expr {$k1 - 0.5}] [expr {[lindex $track_y 2] + 0.15}]

# OUTPUT INVERTERS, NOR LATCH AND DRIVER
set s1 22.0
set s2 23.6
set s3 25.2
set s4 26.8
set a1 28.4
set a2 30.0
set b1 31.6
set b2 33.2
set d 34.8
foreach {name_p name_n x} [list M29 M30 $s1 M27 M28 $s2 M33 M34 $s3 M31 M32 $s4] {
    column $name_p $name_n $x
    to_vdd [expr {$x - 0.255}]
    to_vss [expr {$x - 0.255}]
    output [expr {$x + 0.255}]
}

# The series PMOS share their middle node above the strips and the parallel NMOS their
# output below them. The output line jogs round the NMOS arm to reach that bridge.
foreach {first second p_first p_second n_first n_second} [list $a1 $a2 M15 M16 M17 M18 $b1 $b2 M11 M12 M13 M14] {
    column $p_first $n_first $first
    column $p_second $n_second $second
    to_vdd [expr {$first - 0.255}]
    to_vss [expr {$first - 0.255}]
    to_vss [expr {$second + 0.255}]
    rect metal1 [expr {$first + 0.125}] 7.3 [expr {$second - 0.125}] 7.8
    rect metal1 [expr {$first + 0.125}] 1.3 [expr {$second - 0.125}] 1.8
    set out [expr {$second + 0.255}]
    via via1 [expr {$out - 0.1}] 7.0 [expr {$out + 0.1}] 7.2
    rect metal2 [expr {$out - 0.1}] 2.75 [expr {$out + 0.1}] 7.25
    rect metal2 [expr {$second - 0.6}] 2.75 [expr {$out + 0.1}] 3.05
    rect metal2 [expr {$second - 0.6}] 1.35 [expr {$second - 0.4}] 3.05
    via via1 [expr {$second - 0.6}] 1.45 [expr {$second - 0.4}] 1.65
}

column M19 M20 $d 2 1
to_vdd [expr {$d - 0.255}] 8.525
to_vss [expr {$d - 0.255}]
output [expr {$d + 0.255}] 7.5 1.65

# links between the columns
rect metal3 19.5 [expr {$lower_line - 0.15}] [expr {$s1 - 0.45}] [expr {$lower_line + 0.15}]
rect metal3 19.5 [expr {$lower_line - 0.15}] 19.8 [expr {$outn_high + 0.15}]
via via2 19.55 [expr {$outn_high - 0.1}] 19.75 [expr {$outn_high + 0.1}]
arm $s1 $lower_line
rect metal3 20.1 [expr {$upper_line - 0.15}] [expr {$s2 - 0.45}] [expr {$upper_line + 0.15}]
rect metal3 20.1 [expr {$upper_line - 0.15}] 20.4 [expr {$outp_high + 0.15}]
via via2 20.15 [expr {$outp_high - 0.1}] 20.35 [expr {$outp_high + 0.1}]
arm $s2 $upper_line
lassign $track_y t1 t2 t3 t4
track [expr {$s1 + 0.255}] $s3 $t1
track [expr {$s2 + 0.255}] $s4 $t2
track [expr {$s3 + 0.255}] $b1 $t3
track [expr {$s4 + 0.255}] $a1 $t4
track [expr {$a2 + 0.255}] $b2 $t4
track [expr {$a2 + 0.255}] $d $t2
track [expr {$b2 + 0.255}] $a2 $lower_line

# DEC out to the right edge
rect metal3 [expr {$d + 0.105}] [expr {$t3 - 0.15}] 36.8 [expr {$t3 + 0.15}]
via via2 [expr {$d + 0.155}] [expr {$t3 - 0.1}] [expr {$d + 0.355}] [expr {$t3 + 0.1}]

# NET NAMES
name TAIL metal4 0 20.0
name XP metal4 -4.7 16.0
name XN metal4 4.7 16.0
name OUTP metal2 -4.0 $lower_line
name OUTN metal2 -4.0 $upper_line
name EVAL metal3 [expr {$k1 + 0.4}] $t3
name EVAL_N_BUF metal4 -18.0 15.0
name OUTN_N metal3 [expr {$s2 + 0.3}] $t1
name OUTP_N metal3 [expr {$s3 + 0.3}] $t2
name OUTN_BUF metal3 [expr {$a1 + 0.3}] $t3
name OUTP_BUF metal3 [expr {$a1 - 1.0}] $t4
name Q_N metal3 [expr {$b1 + 0.3}] $t4
name Q metal3 [expr {$b1 + 0.3}] $lower_line
name Q_N_STACK metal1 [expr {($a1 + $a2) / 2}] 7.55
name Q_STACK metal1 [expr {($b1 + $b2) / 2}] 7.55

# PORTS
pin VDD metal1 0 30.8
pin VSS metal1 5.0 0.3
pin INP metal3 -19.5 20.8
pin INN metal3 19.5 20.8
pin EVAL_N metal2 -25.5 [lindex $track_y 2]
pin DEC metal3 36.5 $t3

save comparator
gds write comparator.gds
quit -noprompt
