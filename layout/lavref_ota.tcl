# ------------------------------------------------------------------------------
# lavref_ota.tcl   five-transistor OTA layout, pair, tail and load
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

proc lavref::draw_lavref_ota {} {
    set pair_unit [lavref::device nfet_01v8_lvt 7.5  5  {botc 0}]
    set load_unit [lavref::device pfet_01v8     1.5  20]
    set clamp     [lavref::device nfet_01v8     0.42 1  {topc 0}]

    # floor plan
    set width      42.5
    set xc         18.2
    set y_pad      0.35
    set y_tap_low  1.05
    set y_zb       2.3
    set y_za       2.9
    set y_tail     6.7
    set y_pair     7.5
    set y_gp       8.9
    set y_od       10.1
    set y_tap_mid  12.1
    set y_well     12.85
    set y_clamp    13.1
    set y_tap_load 13.4
    set y_load     24.4
    set y_enb      34.9
    set y_tap_top  35.4
    set y_top      36.35
    set y_port     [expr {$y_top - 0.35}]
    set pair_pitch 6.08
    set load_pitch 2.8
    set x_clamp    [expr {$xc + 21.0}]

    # --------------------------------------------------------------------------
    # Taps and straps
    # --------------------------------------------------------------------------

    foreach y [list $y_tap_low $y_tap_mid] {
        lavref::tap p $y 0.15 [expr {$width - 0.15}]
    }
    lavref::hwire metal2 $y_tap_low 0 $width 0.6
    for {set x 1.0} {$x < $width - 0.5} {set x [expr {$x + 2.0}]} {
        lavref::via via1 $x $y_tap_low
    }

    set load_left  [expr {$xc - 5.5 * $load_pitch - 1.25}]
    set load_right [expr {$xc + 5.5 * $load_pitch + 1.25}]
    foreach y [list $y_tap_load $y_tap_top] {
        lavref::tap n $y $load_left $load_right
    }
    lavref::paint_box nwell [expr {$load_left - 0.35}] $y_well \
        [expr {$load_right + 0.35}] [expr {$y_tap_top + 0.55}]
    lavref::hwire metal2 $y_tap_top 0 $width 0.4
    for {set k 1} {$k < 12} {incr k} {
        lavref::via via1 [expr {$xc + ($k - 6) * $load_pitch}] $y_tap_top
    }

    # --------------------------------------------------------------------------
    # Input pair and tail
    # --------------------------------------------------------------------------
    # One row, dummy A1 B1 B2 A2 tail dummy. ABBA puts both sides on the
    # centroid xc, and B2 A2 are the mirror of A1 B1, so the gate, drain
    # and source wiring of A and B has the same length. The
    # tail is the unit cell and orientation of the NW diode in lavref_out,
    # at the same pitch between two neighbours of the same size.

    set row {
        dummy       -2.5 v
        a1          -1.5 v
        b1          -0.5 v
        b2           0.5 180
        a2           1.5 180
        tail         2.5 v
        dummy_right  3.5 v
    }
    set pair {}
    foreach {name slot orientation} $row {
        dict set pair $name [lavref::put $pair_unit \
            [expr {$xc + $slot * $pair_pitch}] $y_pair $orientation]
    }
    foreach name {dummy dummy_right} {
        lavref::dummy [list [dict get $pair $name]] $y_tap_mid
        lavref::dummy [list [dict get $pair $name]] $y_tap_low
    }

    # gates, ZA and ZB tracks of equal span
    set gate_edge [list [expr {$xc - 1.5 * $pair_pitch}] [expr {$xc + 1.5 * $pair_pitch}]]
    foreach {y names} [list $y_za {a1 a2} $y_zb {b1 b2}] {
        set pads {}
        foreach name $names {
            set pad [dict get $pair $name gt]
            lavref::vwire metal1 [lavref::x $pad] [lavref::y $pad] $y 0.3
            lappend pads [list [lindex $pad 0] $y [lindex $pad 2] $y]
        }
        lavref::track $y $pads $gate_edge
    }

    # drains, OD and GP tracks of equal span
    set drain_edge [list [lavref::x [dict get $pair a1 d]] \
        [lavref::x [dict get $pair a2 d]]]
    lavref::track $y_od [list [dict get $pair a1 d] [dict get $pair a2 d]] $drain_edge
    lavref::track $y_gp [list [dict get $pair b1 d] [dict get $pair b2 d]] $drain_edge

    # tail source to the tap
    lavref::strap [dict get $pair tail s] $y_tap_mid

    # --------------------------------------------------------------------------
    # Clamp
    # --------------------------------------------------------------------------
    # Turned so that its gate faces up, away from the tap that its source
    # runs down to.

    set clamp_pins [lavref::put $clamp $x_clamp $y_clamp v]
    lavref::strap [dict get $clamp_pins s] $y_tap_mid
    lassign [lavref::centre [dict get $clamp_pins d]] x_drain y_drain
    lavref::via via1 $x_drain $y_drain
    lavref::vwire metal2 $x_drain $y_drain $y_tail 0.3

    set tail_pins {}
    foreach name {a1 b1 b2 a2} {
        lappend tail_pins [dict get $pair $name s]
    }
    lappend tail_pins [dict get $pair tail d]
    set tail_vias {}
    foreach pin $tail_pins {
        lappend tail_vias [list [lindex $pin 0] $y_tail [lindex $pin 2] $y_tail]
    }
    lavref::track $y_tail $tail_vias [list $x_drain]

    # ENB up the right side, over the VDD strap on metal3
    lassign [lavref::centre [dict get $clamp_pins gb]] x_enb y_gate
    lavref::via via1 $x_enb $y_gate
    lavref::vwire metal2 $x_enb $y_gate $y_enb 0.3
    lavref::via via2 $x_enb $y_enb
    lavref::vwire metal3 $x_enb $y_enb $y_port 0.4

    # --------------------------------------------------------------------------
    # Load mirror
    # --------------------------------------------------------------------------
    # One row of turned units, dummy LA LB dummy, with LB the mirror of LA.
    # The outputs sit in the middle two columns, so OD and GP drop to their
    # pair tracks on the same length of metal3 at the same distance from
    # the centroid.

    set columns {}
    for {set k 0} {$k < 12} {incr k} {
        lappend columns [expr {$xc + ($k - 5.5) * $load_pitch}]
    }
    foreach range {{0 2} {9 11}} {
        set devices {}
        foreach x [lrange $columns {*}$range] {
            lappend devices [lavref::put $load_unit $x $y_load 90]
        }
        lavref::dummy $devices $y_tap_top
        lavref::dummy $devices $y_tap_load
    }
    set load_a [lavref::mirror_unit $load_unit [lrange $columns 3 5] $y_load top $y_tap_top]
    set load_b [lavref::mirror_unit $load_unit [lreverse [lrange $columns 6 8]] $y_load top $y_tap_top]

    # OD gate bar through the middle of both units
    set bar {}
    foreach device [concat $load_a $load_b] {
        set bar [lavref::union $bar [dict get $device gt]]
        set bar [lavref::union $bar [dict get $device gb]]
    }
    lavref::paint_box metal1 [lindex $bar 0] [expr {$y_load - 0.5}] \
        [lindex $bar 2] [expr {$y_load + 0.5}]

    # LA output tied to its outer gate pad
    set output_a [lindex $load_a 2]
    set pads [lsort -real -index 0 [list [dict get $output_a gt] [dict get $output_a gb]]]
    lavref::tie [lindex $pads 0] [dict get $output_a d]

    # OD and GP on metal3 between the load outputs and the pair tracks
    lassign [lavref::centre [dict get $output_a d]] x_od y_out
    set x_gp [lavref::x [dict get [lindex $load_b 2] d]]
    foreach x [list $x_od $x_gp] {
        lavref::stack metal3 $x $y_out
    }
    lavref::via via2 $x_od $y_od
    lavref::vwire metal3 $x_od $y_od $y_out 0.4
    lavref::via via2 $x_gp $y_gp
    lavref::vwire metal3 $x_gp $y_gp $y_port 0.4

    # --------------------------------------------------------------------------
    # Ports
    # --------------------------------------------------------------------------
    # Signal pads sit on the outline, outside the straps, which their
    # metal3 crosses. Labels keep off the via2 cuts, or Magic moves them.

    set x_za [expr {$xc - $pair_pitch}]
    set x_zb [expr {$xc + $pair_pitch}]
    lassign [lavref::centre [dict get $pair tail gt]] x_nw y_nw
    lavref::stack metal3 $x_nw $y_nw
    foreach {x y} [list $x_za $y_za $x_zb $y_zb] {
        lavref::via via2 $x $y
    }
    foreach {x y} [list $x_za $y_za $x_zb $y_zb $x_nw $y_nw] {
        lavref::vwire metal3 $x $y_pad $y 0.4
        lavref::via via2 $x $y_pad
        lavref::paint_box metal2 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] 0.6
    }
    foreach x [list $x_enb $x_gp] {
        lavref::via via2 $x $y_port
        lavref::paint_box metal2 [expr {$x - 0.25}] [expr {$y_top - 0.6}] \
            [expr {$x + 0.25}] $y_top
    }

    # strap labels on the edge side of the straps, within 1 um of the outline
    set x_strap [expr {$xc - 12.0}]
    set y_low  0.1
    set y_high [expr {$y_top - 0.1}]
    lavref::pin VDD metal2 $x_strap [expr {$y_tap_top + 0.1}]
    lavref::pin VSS metal2 $x_strap [expr {$y_tap_low - 0.2}]
    lavref::pin ENB metal2 $x_enb   $y_high
    lavref::pin NW  metal2 $x_nw    $y_low
    lavref::pin ZA  metal2 $x_za    $y_low
    lavref::pin ZB  metal2 $x_zb    $y_low
    lavref::pin GP  metal2 $x_gp    $y_high
}
