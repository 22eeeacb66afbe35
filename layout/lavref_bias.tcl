# ------------------------------------------------------------------------------
# lavref_bias.tcl   current generator M1 to M6, drawn in Magic
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# Tie a dummy's gate pads and both diffusions together on metal1 and join
# them to the tap metal1 centred on tap_y. The jumper leaves from a pad
# where one lies between the diffusion and the tap, else from both stripes.
proc lavref::lavref_bias_tie {pins tap_y} {
    lassign [dict get $pins s] sx1 sy1 sx2 sy2
    lassign [dict get $pins d] dx1 dy1 dx2 dy2
    set nearest s
    set distance [expr {abs([lindex [lavref::centre [dict get $pins s]] 1] - $tap_y)}]
    foreach pad {gt gb} {
        if {![dict exists $pins $pad]} {
            continue
        }
        lassign [dict get $pins $pad] px1 py1 px2 py2
        set low  [expr {min($sy1, $py1)}]
        set high [expr {max($sy2, $py2)}]
        lavref::paint_box metal1 $sx1 $low [expr {$px1 + 0.1}] $high
        lavref::paint_box metal1 [expr {$px2 - 0.1}] $low $dx2 $high
        set gap [expr {abs(($py1 + $py2) / 2.0 - $tap_y)}]
        if {$gap < $distance} {
            set nearest $pad
            set distance $gap
        }
    }
    if {$nearest eq "s"} {
        set jumpers [list [dict get $pins s] [dict get $pins d]]
    } else {
        lassign [dict get $pins $nearest] px1 py1 px2 py2
        set xc [expr {($px1 + $px2) / 2.0}]
        set jumpers [list [list [expr {$xc - 0.5}] $py1 [expr {$xc + 0.5}] $py2]]
    }
    foreach rect $jumpers {
        lassign $rect x1 y1 x2 y2
        if {$tap_y > $y2} {
            lavref::paint_box metal1 $x1 $y1 $x2 [expr {$tap_y - 0.16}]
        } else {
            lavref::paint_box metal1 $x1 [expr {$tap_y + 0.16}] $x2 $y2
        }
    }
}

# metal1 strap between two diffusion stripes of one row
proc lavref::lavref_bias_strap {left right} {
    lassign [lavref::centre $left] xl y
    lassign [lavref::centre $right] xr
    lavref::hwire metal1 $y [expr {$xl - 0.115}] [expr {$xr + 0.115}] 0.3
}

# metal1 stub from a stripe along its centre line to a via1 at x
proc lavref::lavref_bias_stub {stripe x} {
    lassign [lavref::centre $stripe] xs y
    lavref::hwire metal1 $y $xs $x 0.3
    lavref::via via1 $x $y
}

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

proc lavref::draw_lavref_bias {} {
    set unit   [lavref::device nfet_01v8_lvt 7.5 5]
    set string [lavref::device nfet_01v8_lvt 0.42 20 {botc 0}]
    set clamp  [lavref::device nfet_01v8 0.42 1 {botc 0}]
    set switch [lavref::device pfet_01v8 0.42 1 {topc 0}]

    # --------------------------------------------------------------------------
    # String array, M3 S3 M6 S6
    # --------------------------------------------------------------------------
    # Ten rows of one string each, units in series along the row. Rows are
    # paired between taps, the upper row of a pair mirrored, so both rows
    # share one gate bar and every row has a tap on its diffusion side.
    # M6 takes rows 0 3 6 9 and S6 rows 1 2 7 8. Each runs left to right in
    # its outer two rows and right to left in its inner two, so every series
    # position of M6 and S6 has its centroid at the array centre. M3 and S3
    # share rows 4 and 5 on the diagonals, S3 mirroring M3 about the vertical
    # axis, so M3, S3, M6 and S6 share one centroid and K6/K3 holds across a
    # gradient. The diagonals make the two strings cross in the middle gap.

    set string_pins [dict get $lavref::pins $string]
    set long_width  [expr {[lindex [dict get $string_pins extent] 2] - [lindex [dict get $string_pins extent] 0]}]
    set inner_gap   1.8
    set end_gap     2.8
    set long_pitch  [expr {$long_width + $inner_gap}]
    set dummy_x     [expr {1.5 * $long_pitch + $long_width + $end_gap}]
    set long_tap0   0.0
    set tap_space   0.9
    set row_space   1.6
    set tap_period  [expr {2 * $tap_space + $row_space}]

    set long_columns {}
    foreach column {0 1 2 3} {
        lappend long_columns [expr {($column - 1.5) * $long_pitch}]
    }

    # row: string, left stripe, right stripe
    set long_rows {
        M6 NB  VSS
        S6 ZB  VSS
        S6 VSS ZB
        M6 VSS NB
        M3S3 VA  ZA
        M3S3 VSS VSS
        M6 VSS NB
        S6 VSS ZB
        S6 ZB  VSS
        M6 NB  VSS
    }
    # pair of rows: gate net, end gap of its via
    set pair_gates {NB left NB right VA left NB right NB left}

    # end gap trunks on metal2, outermost first
    set stripe_edge [expr {$dummy_x + [lindex [dict get $string_pins s] 0]}]
    set left_trunks  [dict create]
    set right_trunks [dict create]
    foreach net {VSS ZB NB VA} index {0 1 2 3} {
        dict set left_trunks $net [expr {-$stripe_edge + 0.45 + 0.6 * $index}]
    }
    foreach net {VSS ZB NB ZA} index {0 1 2 3} {
        dict set right_trunks $net [expr {$stripe_edge - 0.45 - 0.6 * $index}]
    }

    # taps
    set long_taps {}
    set tap_left  [expr {-$dummy_x - $long_width / 2.0 - 0.3}]
    set tap_right [expr {$dummy_x + $long_width / 2.0 + 0.3}]
    for {set k 0} {$k <= 5} {incr k} {
        set y [expr {$long_tap0 + $tap_period * $k}]
        lappend long_taps $y
        lavref::tap p $y $tap_left $tap_right
        lavref::via via1 [dict get $left_trunks VSS] $y
        lavref::via via1 [dict get $right_trunks VSS] $y
    }

    set row 0
    foreach {kind left_net right_net} $long_rows {
        set pair [expr {$row / 2}]
        if {$row % 2 == 0} {
            set tap_y [lindex $long_taps $pair]
            set y [expr {$tap_y + $tap_space}]
            set orientation 0
        } else {
            set tap_y [lindex $long_taps [expr {$pair + 1}]]
            set y [expr {$tap_y - $tap_space}]
            set orientation v
        }

        foreach x [list [expr {-$dummy_x}] $dummy_x] {
            lavref::lavref_bias_tie [lavref::align $string $x $y $orientation] $tap_y
        }

        # units and series links
        set units {}
        foreach x $long_columns {
            lappend units [lavref::align $string $x $y $orientation]
        }
        foreach index {0 1 2} {
            if {$kind eq "M3S3" && $index == 1} {
                continue
            }
            lavref::lavref_bias_strap [dict get [lindex $units $index] d] \
                [dict get [lindex $units [expr {$index + 1}]] s]
        }
        dict set long_units $row $units

        # string ends
        lavref::lavref_bias_stub [dict get [lindex $units 0] s] \
            [dict get $left_trunks $left_net]
        lavref::lavref_bias_stub [dict get [lindex $units 3] d] \
            [dict get $right_trunks $right_net]
        incr row
    }

    # gate bar between the two rows of a pair
    foreach {gate_net gate_side} $pair_gates pair {0 1 2 3 4} {
        set lower [dict get $long_units [expr {2 * $pair}]]
        set upper [dict get $long_units [expr {2 * $pair + 1}]]
        set x1 [lindex [dict get [lindex $lower 0] gt] 0]
        set x2 [lindex [dict get [lindex $lower 3] gt] 2]
        set y1 [lindex [dict get [lindex $lower 0] gt] 1]
        set y2 [lindex [dict get [lindex $upper 0] gt] 3]
        lavref::paint_box metal1 $x1 $y1 $x2 $y2
        set gate_y [expr {($y1 + $y2) / 2.0}]
        if {$gate_side eq "left"} {
            set gate_x [dict get $left_trunks $gate_net]
            lavref::hwire metal1 $gate_y [expr {$gate_x - 0.16}] $x1 0.3
        } else {
            set gate_x [dict get $right_trunks $gate_net]
            lavref::hwire metal1 $gate_y $x2 [expr {$gate_x + 0.16}] 0.3
        }
        lavref::via via1 $gate_x $gate_y
    }

    # M3 and S3 cross in the middle gap of rows 4 and 5, A2 on metal2 and
    # SA2 on metal3.
    set lower [lindex [dict get $long_units 4] 1]
    set upper [lindex [dict get $long_units 5] 1]
    lassign [lavref::centre [dict get $lower d]] x_left y4
    lassign [lavref::centre [dict get $upper d]] x_left y5
    set x_right [lindex [lavref::centre [dict get [lindex [dict get $long_units 4] 2] s]] 0]
    set x_a2  [expr {$x_left + 0.6}]
    set x_sa2 [expr {$x_left + 1.2}]

    lavref::lavref_bias_stub [dict get $lower d] $x_a2
    lavref::vwire metal2 $x_a2 $y4 $y5 0.3
    lavref::hwire metal2 $y5 [expr {$x_a2 - 0.15}] $x_right 0.3
    lavref::via via1 $x_right $y5

    lavref::hwire metal1 $y4 $x_sa2 [expr {$x_right + 0.115}] 0.3
    lavref::stack metal3 $x_sa2 $y4
    lavref::vwire metal3 $x_sa2 $y4 $y5 0.3
    lavref::hwire metal3 $y5 $x_left [expr {$x_sa2 + 0.15}] 0.3
    lavref::stack metal3 $x_left $y5

    # --------------------------------------------------------------------------
    # Channel between the arrays
    # --------------------------------------------------------------------------
    # metal2 tracks, with VA and ZA sharing the lowest level. The end gap
    # trunks climb on metal2 to their own level without crossing another
    # track, and the trunks of the pair array come down on metal3.

    set channel_base [expr {[lindex $long_taps end] + 1.0}]
    set level [dict create VA 0 ZA 0 NB 1 ZB 2 VSS 3]
    foreach net {VA ZA NB ZB VSS} {
        dict set channel $net [expr {$channel_base + 0.8 * [dict get $level $net]}]
    }
    set bottom [expr {[lindex $long_taps 0] - 0.16}]
    dict for {net x} $left_trunks {
        lavref::vwire metal2 $x $bottom [dict get $channel $net] 0.3
    }
    dict for {net x} $right_trunks {
        lavref::vwire metal2 $x $bottom [dict get $channel $net] 0.3
    }

    # --------------------------------------------------------------------------
    # Pair array, M1 M2 M4 M5
    # --------------------------------------------------------------------------
    # Four rows of four units between dummies, top row first:
    #   M1 M5 M5 M5
    #   M5 M1 M4 M5
    #   M1 M2 M5 M1
    #   M1 M1 M1 M5
    # The M1 centroid falls on M2 and the M5 centroid on M4. Two rows cannot
    # do both, because all seven M1 units would have to share the row of M2.
    # M4 and M5 are M2 and M1 turned half a turn about the array centre, so
    # the second moments of M1 and M5 match as well.

    set pair_pitch 6.0
    set pair_row   9.2
    set pair_base  [expr {[dict get $channel VSS] + 1.0}]
    # rows from the bottom
    set pattern {
        {M1 M1 M1 M5}
        {M1 M2 M5 M1}
        {M5 M1 M4 M5}
        {M1 M5 M5 M5}
    }
    # unit: gate pad, source net, drain net
    set roles {
        M1 {gt VA IA}
        M2 {gt ZA DA}
        M4 {gb NB IB}
        M5 {gb ZB DB}
    }
    set track_offset {
        IA  2.8  VA  2.0  DA  1.2  ZA  0.4
        ZB -0.4  DB -1.2  NB -2.0  IB -2.8
    }
    set pair_trunks [dict create \
        ZA -18.4 DA -19.2 VA -20.0 IA -20.8 \
        ZB  18.4 DB  19.2 NB  20.0 IB  20.8]
    set pair_vss {-21.6 21.6}
    set unit_pins [dict get $lavref::pins $unit]
    set pair_edge [expr {2.5 * $pair_pitch + [lindex [dict get $unit_pins extent] 2]}]
    lassign [lavref::centre [dict get $unit_pins extent]] unit_x unit_y
    set gate_top    [expr {[lindex [lavref::centre [dict get $unit_pins gt]] 1] - $unit_y}]
    set gate_bottom [expr {[lindex [lavref::centre [dict get $unit_pins gb]] 1] - $unit_y}]

    set pair_taps {}
    for {set k 0} {$k <= 4} {incr k} {
        set y [expr {$pair_base + $pair_row * $k}]
        lappend pair_taps $y
        lavref::tap p $y [expr {[lindex $pair_vss 0] - 0.3}] [expr {[lindex $pair_vss 1] + 0.3}]
        foreach x $pair_vss {
            lavref::stack metal3 $x $y
        }
    }

    foreach row {0 1 2 3} {
        set y [expr {$pair_base + $pair_row * ($row + 0.5)}]
        set tap_y [lindex $pair_taps [expr {$row + 1}]]

        foreach x [list [expr {-2.5 * $pair_pitch}] [expr {2.5 * $pair_pitch}]] {
            lavref::lavref_bias_tie [lavref::put $unit $x $y] $tap_y
        }

        # tracks, from the net's trunk across the array
        set offsets [dict merge $track_offset \
            [dict create IA_gate $gate_top IB_gate $gate_bottom]]
        dict for {track offset} $offsets {
            set net [lindex [split $track _] 0]
            set trunk_x [dict get $pair_trunks $net]
            set track_y [expr {$y + $offset}]
            if {$trunk_x < 0} {
                lavref::hwire metal2 $track_y [expr {$trunk_x - 0.18}] $pair_edge 0.3
            } else {
                lavref::hwire metal2 $track_y [expr {-$pair_edge}] [expr {$trunk_x + 0.18}] 0.3
            }
            lavref::via via2 $trunk_x $track_y
        }

        foreach column {0 1 2 3} role [lindex $pattern $row] {
            set x [expr {($column - 1.5) * $pair_pitch}]
            set pins [lavref::put $unit $x $y]
            lassign [dict get $roles $role] pad source drain
            lassign [lavref::centre [dict get $pins $pad]] gate_x gate_y
            lavref::via via1 $gate_x $gate_y
            lassign [lavref::centre [dict get $pins s]] source_x
            lassign [lavref::centre [dict get $pins d]] drain_x
            lavref::via via1 $source_x [expr {$y + [dict get $track_offset $source]}]
            lavref::via via1 $drain_x [expr {$y + [dict get $track_offset $drain]}]
        }
    }

    # --------------------------------------------------------------------------
    # Clamps and switches
    # --------------------------------------------------------------------------
    # Clamps above the top tap, each drain climbing on metal2 to a level of
    # its own and running out to its trunk. The level rises with the distance
    # to the trunks, so no two drains cross.

    set top_tap [lindex $pair_taps end]
    set clamp_extent [dict get $lavref::pins $clamp extent]
    set clamp_height [expr {[lindex $clamp_extent 3] - [lindex $clamp_extent 1]}]
    set clamp_y [expr {$top_tap + 0.45 + $clamp_height / 2.0}]
    set clamp_levels [dict create ZA 0 VA 1 IA 2 ZB 0 NB 1 IB 2]
    set clamp_x [dict create ZA -15.0 VA -11.0 IA -7.0 ZB 15.0 NB 11.0 IB 7.0]
    set level_base [expr {$top_tap + 2.2}]

    set gate_line {}
    dict for {net x} $clamp_x {
        set pins [lavref::put $clamp $x $clamp_y]
        lassign [dict get $pins s] sx1 sy1 sx2 sy2
        lavref::paint_box metal1 $sx1 [expr {$top_tap + 0.16}] $sx2 $sy2
        lassign [lavref::centre [dict get $pins d]] drain_x drain_y
        lavref::via via1 $drain_x $drain_y
        set level_y [expr {$level_base + 0.6 * [dict get $clamp_levels $net]}]
        lavref::vwire metal2 $drain_x [expr {$drain_y - 0.13}] $level_y 0.3
        set trunk_x [dict get $pair_trunks $net]
        lavref::hwire metal2 $level_y $drain_x $trunk_x 0.3
        lavref::via via2 $trunk_x $level_y
        set gate_line [lavref::union $gate_line [dict get $pins gt]]
    }
    lassign $gate_line gx1 gy1 gx2 gy2
    lavref::paint_box metal1 $gx1 $gy1 $gx2 $gy2

    # switches in one n-well under their VDD tap
    set switch_level [expr {$level_base + 1.8}]
    set switch_y [expr {$switch_level + 1.2}]
    set switch_line {}
    set well {}
    foreach net {DA DB} x {-15.0 15.0} {
        set pins [lavref::put $switch $x $switch_y]
        set well [lavref::union $well [dict get $pins extent]]
        lassign [lavref::centre [dict get $pins d]] drain_x drain_y
        lavref::via via1 $drain_x $drain_y
        lavref::vwire metal2 $drain_x [expr {$drain_y + 0.13}] $switch_level 0.3
        set trunk_x [dict get $pair_trunks $net]
        lavref::hwire metal2 $switch_level $drain_x $trunk_x 0.3
        lavref::via via2 $trunk_x $switch_level
        set switch_line [lavref::union $switch_line [dict get $pins gb]]
        lassign [dict get $pins s] sx1 sy1 sx2 sy2
        set vdd_tap [expr {$sy2 + 0.6}]
        lavref::paint_box metal1 $sx1 $sy2 $sx2 [expr {$vdd_tap - 0.16}]
    }
    lassign $switch_line wx1 wy1 wx2 wy2
    lavref::paint_box metal1 $wx1 $wy1 $wx2 $wy2
    lavref::tap n $vdd_tap -16.0 16.0
    lavref::via via1 0.0 $vdd_tap
    lassign $well ex1 ey1 ex2 ey2
    lavref::paint_box nwell -16.5 $ey1 16.5 [expr {$vdd_tap + 0.6}]

    # ENB between the two gate lines
    lavref::vwire metal1 0.0 $gy1 $wy2 0.3
    set enb_y [expr {($gy2 + $wy1) / 2.0}]
    lavref::via via1 0.0 $enb_y

    # --------------------------------------------------------------------------
    # Trunks
    # --------------------------------------------------------------------------

    set first_row [expr {$pair_base + 0.5 * $pair_row}]
    set last_row  [expr {$pair_base + 3.5 * $pair_row}]
    foreach net {ZA VA NB ZB} {
        set x [dict get $pair_trunks $net]
        set top [expr {$level_base + 0.6 * [dict get $clamp_levels $net]}]
        lavref::vwire metal3 $x [dict get $channel $net] $top 0.4
        lavref::via via2 $x [dict get $channel $net]
    }
    foreach net {IA IB} {
        set x [dict get $pair_trunks $net]
        set top [expr {$level_base + 0.6 * [dict get $clamp_levels $net]}]
        lavref::vwire metal3 $x [expr {$first_row - 4.2}] $top 0.4
    }
    foreach net {DA DB} {
        set x [dict get $pair_trunks $net]
        lavref::vwire metal3 $x [expr {$first_row - 1.4}] $switch_level 0.4
    }
    foreach x $pair_vss {
        lavref::vwire metal3 $x [dict get $channel VSS] $top_tap 0.4
        lavref::via via2 $x [dict get $channel VSS]
    }

    dict for {net y} $channel {
        set xs {}
        foreach trunks [list $left_trunks $right_trunks $pair_trunks] {
            if {[dict exists $trunks $net]} {
                lappend xs [dict get $trunks $net]
            }
        }
        if {$net eq "VSS"} {
            lappend xs {*}$pair_vss
        }
        set xs [lsort -real $xs]
        lavref::hwire metal2 $y [expr {[lindex $xs 0] - 0.18}] [expr {[lindex $xs end] + 0.18}] 0.3
    }

    # --------------------------------------------------------------------------
    # Ports
    # --------------------------------------------------------------------------

    lavref::pin VDD metal2 0.0 $vdd_tap
    lavref::pin VSS metal3 [lindex $pair_vss 0] $last_row
    lavref::pin ENB metal2 0.0 $enb_y
    lavref::pin IA  metal3 [dict get $pair_trunks IA] $last_row
    lavref::pin IB  metal3 [dict get $pair_trunks IB] $last_row
    lavref::pin ZA  metal3 [dict get $pair_trunks ZA] $last_row
    lavref::pin ZB  metal3 [dict get $pair_trunks ZB] $last_row
    lavref::pin NB  metal3 [dict get $pair_trunks NB] $last_row
}
