# ------------------------------------------------------------------------------
# lavref_mirror.tcl   pfet mirror layout, eight units and pull-up
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# Tap strip with local interconnect only, so metal1 crosses it freely. It
# joins metal1 through mcon at each x of joins.
proc lavref::lavref_mirror_tap {y x1 x2 joins} {
    lavref::paint_box nsd $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    lavref::paint_box nsc [expr {$x1 + 0.12}] [expr {$y - 0.085}] \
        [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    lavref::paint_box locali [expr {$x1 + 0.04}] [expr {$y - 0.17}] \
        [expr {$x2 - 0.04}] [expr {$y + 0.17}]
    foreach x $joins {
        lavref::via mcon $x $y
    }
}

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

proc lavref::draw_lavref_mirror {} {
    set unit   [lavref::device pfet_01v8 1.5  20]
    set pullup [lavref::device pfet_01v8 0.42 1 {topc 0}]

    # floor plan
    set pitch      2.8
    set x0         1.6
    set y_low      11.55
    set y_high     [expr {$y_low + 23.6}]
    set y_tap_low  [expr {$y_low - 11.0}]
    set y_tap_top  [expr {$y_high + 11.0}]
    set y_tap_a    [expr {$y_low + 10.85}]
    set y_tap_b    [expr {$y_high - 10.85}]
    set y_io2      [expr {$y_low + 11.2}]
    set y_ia       [expr {$y_low + 11.8}]
    set y_ib       [expr {$y_low + 12.4}]
    set y_gp       [expr {$y_low + 13.0}]
    set top        [expr {$y_tap_top + 0.55}]
    set columns {}
    for {set k 0} {$k < 19} {incr k} {
        lappend columns [expr {$x0 + $k * $pitch}]
    }
    set x_pullup   [lindex $columns 18]
    set width      [expr {$x_pullup + 1.6}]
    set tap_left   [expr {$x0 - 1.25}]
    set tap_right  [expr {[lindex $columns 17] + 1.25}]
    set x_gp       [expr {([lindex $columns 8] + [lindex $columns 9]) / 2.0}]
    set x_bridges  [list [lindex $columns 1] [lindex $columns 16]]

    # --------------------------------------------------------------------------
    # Well, taps and VDD strap
    # --------------------------------------------------------------------------
    # Each row has a tap at both ends of its 20 um diffusion. The two in the
    # channel are local interconnect only, under the output stubs.

    lavref::paint_box nwell 0 0 $width $top
    lavref::tap n $y_tap_low $tap_left $tap_right
    lavref::tap n $y_tap_top $tap_left $tap_right
    foreach y [list $y_tap_a $y_tap_b] {
        lavref::lavref_mirror_tap $y $tap_left $tap_right $x_bridges
    }
    lavref::hwire metal2 $y_tap_top 0 $tap_right 0.6
    for {set k 0} {$k < 17} {incr k} {
        lavref::via via1 [expr {[lindex $columns $k] + $pitch / 2.0}] $y_tap_top
    }

    # --------------------------------------------------------------------------
    # Mirror array
    # --------------------------------------------------------------------------
    # Two rows of six unit slots, each unit three turned devices side by
    # side, with a dummy unit at both ends of each row:
    #   upper  dummy IO1 IB  IA  IO2 dummy
    #   lower  dummy IO2 IA  IB  IO3 dummy
    # The upper row is the lower one turned half a turn, so IA and IB form
    # a cross-coupled quad about the array centre and IO2 takes the two
    # outer slots on the same centroid. Their second moments match too, so
    # IA:IB holds across a gradient in either direction. IO1 and IO3 are one
    # unit each and take the remaining corners. The GP bars cross both rows
    # at mid height and are fed from one trunk on the centre line.

    set rows [list \
        lower $y_low  bottom $y_tap_low {1 IO2 2 IA 3 IB 4 IO3} \
        upper $y_high top    $y_tap_top {1 IO1 2 IB 3 IA 4 IO2}]
    set outputs {}
    foreach {row y side tap_y legs} $rows {
        # dummy units, bridged to the other row across the channel
        foreach slot {0 5} {
            set devices {}
            foreach x [lrange $columns [expr {3 * $slot}] [expr {3 * $slot + 2}]] {
                lappend devices [lavref::put $unit $x $y 90]
            }
            set plate [lavref::dummy $devices $tap_y]
            foreach x $x_bridges {
                if {$x > [lindex $plate 0] && $x < [lindex $plate 2]} {
                    set y_inner [expr {$side eq "bottom" ? [lindex $plate 3] : [lindex $plate 1]}]
                    lavref::vwire metal1 $x $y_inner [expr {($y_tap_a + $y_tap_b) / 2.0}] 1.0
                }
            }
        }

        # units and their GP bar
        set bar {}
        foreach {slot leg} $legs {
            set xs [lrange $columns [expr {3 * $slot}] [expr {3 * $slot + 2}]]
            if {$side eq "top"} {
                set xs [lreverse $xs]
            }
            set devices [lavref::mirror_unit $unit $xs $y $side $tap_y]
            foreach device $devices {
                set bar [lavref::union $bar [dict get $device gt]]
                set bar [lavref::union $bar [dict get $device gb]]
            }
            dict lappend outputs $leg [dict get [lindex $devices 2] d]
        }
        lavref::paint_box metal1 [lindex $bar 0] [expr {$y - 0.5}] [lindex $bar 2] [expr {$y + 0.5}]
    }

    # GP trunk between the two bars, on the centre line
    set gap [expr {$pitch - 2 * 0.955}]
    lavref::vwire metal1 $x_gp $y_low $y_high $gap
    lavref::via via1 $x_gp $y_gp

    # --------------------------------------------------------------------------
    # Output tracks
    # --------------------------------------------------------------------------
    # IA on the channel centre line, so both of its stubs have the same
    # length. Each leg leaves on metal2 straight down to the bottom edge,
    # past the ends of the tracks below it.

    set legs [dict create \
        IO1 [list $y_io2 [lindex $columns 3]] \
        IA  [list $y_ia  [lindex $columns 4]] \
        IO2 [list $y_io2 [lindex $columns 5]] \
        IB  [list $y_ib  [lindex $columns 13]] \
        IO3 [list $y_io2 [lindex $columns 14]]]
    dict for {leg place} $legs {
        lassign $place y_track x_down
        set xs [list $x_down]
        foreach stripe [dict get $outputs $leg] {
            lassign [lavref::centre $stripe] x y
            lavref::vwire metal1 $x $y $y_track 0.3
            lavref::via via1 $x $y_track
            lappend xs $x
        }
        set xs [lsort -real $xs]
        if {[lindex $xs end] > [lindex $xs 0]} {
            lavref::hwire metal2 $y_track [lindex $xs 0] [lindex $xs end] 0.3
        }
        lavref::vwire metal2 $x_down 0 $y_track 0.3
    }

    # --------------------------------------------------------------------------
    # Pull-up
    # --------------------------------------------------------------------------
    # Beside the channel, right of the array. Its gate faces up so that ENI
    # leaves above the GP track. The source reaches the VDD bridge of the
    # right dummies on metal1 run 0.2 um low, to keep 0.28 um from the
    # dummy plate above.

    set pull [lavref::align $pullup $x_pullup $y_gp v]
    lassign [lavref::centre [dict get $pull s]] x_source y_source
    lavref::hwire metal1 [expr {$y_source - 0.2}] [lindex $x_bridges 1] $x_source 0.3
    set x_drain [lavref::x [dict get $pull d]]
    lavref::via via1 $x_drain $y_gp
    lavref::hwire metal2 $y_gp $x_gp $x_drain 0.3
    lavref::vwire metal2 $x_drain $y_gp $top 0.3
    lassign [lavref::centre [dict get $pull gb]] x_eni y_eni
    lavref::via via1 $x_eni $y_eni
    lavref::vwire metal2 $x_eni $y_eni $top 0.3

    # --------------------------------------------------------------------------
    # Ports
    # --------------------------------------------------------------------------

    set y_bottom 0.15
    set y_edge   [expr {$top - 0.15}]
    lavref::pin VDD metal2 [lindex $columns 8] $y_tap_top
    lavref::pin GP  metal2 $x_drain $y_edge
    lavref::pin ENI metal2 $x_eni   $y_edge
    foreach leg {IA IB IO1 IO2 IO3} {
        lavref::pin $leg metal2 [lindex [dict get $legs $leg] 1] $y_bottom
    }
}
