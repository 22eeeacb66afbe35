# ------------------------------------------------------------------------------
# lavref_out.tcl   output stack layout, M9 M10 M11 and sink
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# stripe run on to a tap at full width, from its near end
proc lavref::lavref_out_strap {stripe y} {
    lassign $stripe x1 y1 x2 y2
    if {$y > $y2} {
        lavref::paint_box metal1 $x1 $y2 $x2 $y
    } else {
        lavref::paint_box metal1 $x1 $y $x2 $y1
    }
}

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

proc lavref::draw_lavref_out {} {
    variable prefix

    # Load the cell here and clear the selection. A stale .mag would be read
    # in under the new drawing, and a top cell left selected by an earlier
    # lavref::finish is what lavref::device takes as the parent to return to.
    foreach path [concat lavref_out.mag [glob -nocomplain ${prefix}*.mag]] {
        file delete -force $path
    }
    load lavref_out -quiet
    select clear

    # device cells
    set diode_unit    [lavref::device nfet_01v8_lvt 7.5  1.5 {botc 0}]
    set follower_unit [lavref::device nfet_01v8     7.5  1.5 {botc 0}]
    set sink_unit     [lavref::device nfet_01v8_lvt 7.5  5   {botc 0}]
    set string_unit   [lavref::device nfet_01v8_lvt 0.42 20]
    set nswitch       [lavref::device nfet_01v8     0.42 1   {topc 0}]
    set pswitch       [lavref::device pfet_01v8     0.42 1   {topc 0}]

    # floor plan
    set xc         22.5
    set left       [expr {$xc - 22.3}]
    set right      [expr {$xc + 22.3}]
    set y_eni      0.5
    set y_enb      1.1
    set y_switch   1.7
    set y_tap_sw   3.8
    set y_io3      4.6
    set y_nw       5.4
    set y_sink_b   12.4
    set y_tap_mid  13.75
    set y_main     14.45
    set y_main_b   15.5
    set y_main_u   18.3
    set y_main_d9  21.1
    set y_io1      23.2
    set y_tap_top  24.0
    set y_string   24.6
    set y_tap_m10  29.65
    set y_string2  30.1
    set y_tap_end  35.15
    set sink_pitch 6.08
    set main_pitch 3.08
    set m10_pitch  1.65
    set x_io1      [expr {$xc - 18.5}]
    set x_vref     [expr {$xc - 15.5}]
    set x_d9       [expr {$xc + 15.5}]
    set x_b_left   [expr {$xc - 4 * $main_pitch}]
    set x_b_right  [expr {$xc + 4 * $main_pitch}]

    # --------------------------------------------------------------------------
    # Taps
    # --------------------------------------------------------------------------

    set taps [list $y_tap_sw $y_tap_mid $y_tap_top $y_tap_m10 $y_tap_end]
    foreach y $taps {
        lavref::tap p $y $left $right
    }
    foreach x [list [expr {$left + 0.25}] [expr {$right - 0.25}]] {
        lavref::vwire metal1 $x $y_tap_sw $y_tap_end 0.4
    }

    # --------------------------------------------------------------------------
    # Node B sink
    # --------------------------------------------------------------------------
    # One row, dummy S1 S2 NW S3 S4 dummy, so the NW diode sits on the
    # centroid of the four sink units and a linear gradient cancels in the
    # 4:1 ratio. The right half is the mirror of the left. Gates face down
    # towards the NW track, sources run up to the middle tap.

    set row {dummy sb1 sb2 nw sb3 sb4 dummy_right}
    set sinks {}
    for {set i 0} {$i < 7} {incr i} {
        set x [expr {$xc + ($i - 3) * $sink_pitch}]
        set orientation [expr {$i > 3 ? 180 : "v"}]
        set device [lavref::put $sink_unit $x [expr {$y_nw - 0.165}] $orientation bottom]
        dict set sinks [lindex $row $i] $device
    }
    foreach name {dummy dummy_right} {
        lavref::dummy [list [dict get $sinks $name]] $y_tap_mid
    }
    set drains {}
    set gates {}
    foreach name {sb1 sb2 sb3 sb4} {
        set device [dict get $sinks $name]
        lavref::lavref_out_strap [dict get $device s] $y_tap_mid
        lappend drains [dict get $device d]
        lappend gates [dict get $device gt]
    }
    lavref::track $y_sink_b $drains [list $x_b_left $x_b_right]

    # NW diode, drain tied to its gate
    set diode [dict get $sinks nw]
    lavref::lavref_out_strap [dict get $diode s] $y_tap_mid
    lavref::tie [dict get $diode d] [dict get $diode gt]
    set x_diode [lavref::x [dict get $diode gt]]
    lavref::vwire metal1 $x_diode [lavref::y [dict get $diode gt]] $y_io3 0.3
    lavref::via via1 $x_diode $y_io3

    # --------------------------------------------------------------------------
    # M9 and M11
    # --------------------------------------------------------------------------
    # One row, dummy A 9A B 9B D 9C C dummy. With the dummies in slots 0 and
    # 8, the M11 units take the odd slots and M9 the even ones, so both
    # centroids fall on slot 4. The diode-connected units A and C sit
    # outermost and the B-side units B and D inside, so each half of M11 has
    # its centroid there too. The right half mirrors the left, which keeps
    # U1 and U2 equal.

    set row {dummy m11a m9a m11b m9b m11d m9c m11c dummy_right}
    set orientations {0 h 0 h 0 0 h 0 0}
    set main {}
    for {set i 0} {$i < 9} {incr i} {
        set name [lindex $row $i]
        set cell [expr {[string match m9* $name] ? $follower_unit : $diode_unit}]
        set x [expr {$xc + ($i - 4) * $main_pitch}]
        dict set main $name [lavref::put $cell $x $y_main [lindex $orientations $i] bottom]
    }
    foreach name {dummy dummy_right} {
        lavref::dummy [list [dict get $main $name]] $y_tap_mid
    }

    # node B, D9 and the string midpoints U1 and U2
    set sources [list [dict get $main m11b s] [dict get $main m11d s]]
    set d9 {}
    set io1 {}
    foreach name {m9a m9b m9c} {
        lappend sources [dict get $main $name s]
        lappend d9 [dict get $main $name d]
        lappend io1 [dict get $main $name gt]
    }
    lavref::track $y_main_b $sources [list $x_b_left $x_b_right]
    lavref::track $y_main_d9 $d9 [list $x_d9]
    lavref::track $y_main_u [list [dict get $main m11a s] [dict get $main m11b d]]
    lavref::track $y_main_u [list [dict get $main m11c s] [dict get $main m11d d]]

    # VREF on the M11 gates, A and C drains tied to their gates
    set vref {}
    foreach name {m11a m11b m11d m11c} {
        lappend vref [dict get $main $name gt]
    }
    foreach name {m11a m11c} {
        lavref::tie [dict get $main $name d] [dict get $main $name gt]
    }
    set y_vref [lavref::y [dict get $main m11a gt]]
    lavref::track $y_vref $vref [list $x_vref]

    # IO1 on the M9 gates, one track up
    foreach pad $io1 {
        set x [lavref::x $pad]
        lavref::vwire metal1 $x [lavref::y $pad] $y_io1 0.3
        lavref::via via1 $x $y_io1
    }
    lavref::hwire metal2 $y_io1 $x_io1 $x 0.3

    # node B links between the rows
    foreach x [list $x_b_left $x_b_right] {
        lavref::via via2 $x $y_sink_b
        lavref::via via2 $x $y_main_b
        lavref::vwire metal3 $x $y_sink_b $y_main_b 0.4
    }

    # --------------------------------------------------------------------------
    # M10
    # --------------------------------------------------------------------------
    # One column, dummy A B tap C D dummy, centred on the same axis as the
    # rows below and symmetric about the middle tap. Alternate units are
    # flipped so that each series link is a short metal2 jumper at one end.

    set column {dummy a b c d dummy_top}
    set bottoms [list $y_string [expr {$y_string + $m10_pitch}] \
        [expr {$y_string + 2 * $m10_pitch}] $y_string2 \
        [expr {$y_string2 + $m10_pitch}] [expr {$y_string2 + 2 * $m10_pitch}]]
    set orientations {0 0 h 0 h 0}
    set m10 {}
    for {set i 0} {$i < 6} {incr i} {
        dict set m10 [lindex $column $i] [lavref::put $string_unit $xc \
            [lindex $bottoms $i] [lindex $orientations $i] bottom]
    }
    lavref::dummy [list [dict get $m10 dummy]] $y_tap_top
    lavref::dummy [list [dict get $m10 dummy_top]] $y_tap_end

    # series links T1 T2 T3 and the bottom of the string
    foreach {lower lower_pin upper upper_pin} {
        a s b         d
        b s c         d
        c s d         d
        d s dummy_top d
    } {
        set bottom [dict get $m10 $lower $lower_pin]
        set top    [dict get $m10 $upper $upper_pin]
        set x [lavref::x $bottom]
        lavref::via via1 $x [lavref::y $bottom]
        lavref::via via1 $x [lavref::y $top]
        lavref::vwire metal2 $x [lavref::y $bottom] [lavref::y $top] 0.3
    }

    # IO1 on every gate and the top drain
    lavref::tie [dict get $m10 a d] [dict get $m10 a gt]
    set y_last 0
    foreach name {a b c d} {
        set y_last [lavref::y [dict get $m10 $name gt]]
        lavref::via via1 $xc $y_last
    }
    lavref::vwire metal2 $xc $y_io1 $y_last 0.3

    # --------------------------------------------------------------------------
    # Switches and clamps
    # --------------------------------------------------------------------------
    # Gates face down on to the ENI and ENB tracks at the bottom edge, so
    # VREF leaves XCLV and XSWO upwards and never runs beside them. Each
    # switch is set so that its stripe (0.645 um off centre) lands under the
    # trunk it feeds.

    set clm [lavref::put $nswitch [expr {$x_io1 - 0.645}]  $y_switch 0 bottom]
    set clv [lavref::put $nswitch [expr {$x_vref - 0.99}]  $y_switch 0 bottom]
    set swo [lavref::put $nswitch [expr {$x_vref + 0.99}]  $y_switch 0 bottom]
    set nwl [lavref::put $nswitch [expr {$xc + 1.45}]      $y_switch h bottom]
    set cln [lavref::put $nswitch [expr {$xc + 3.43}]      $y_switch h bottom]
    set sw9 [lavref::put $pswitch [expr {$x_d9 - 0.645}]   $y_switch 0 bottom]

    # clamp sources
    foreach device [list $clm $clv $cln] {
        lavref::lavref_out_strap [dict get $device s] $y_tap_sw
    }

    # ENB and ENI
    foreach {y devices} [list $y_enb [list $clm $clv $cln $sw9] $y_eni [list $swo $nwl]] {
        foreach device $devices {
            set pad [dict get $device gb]
            set x [lavref::x $pad]
            lavref::vwire metal1 $x [lavref::y $pad] $y 0.3
            lavref::via via1 $x $y
        }
        lavref::hwire metal2 $y $left $x 0.3
    }

    # VREF from XCLV and XSWO
    lavref::paint_box metal1 {*}[lavref::union [dict get $clv d] [dict get $swo s]]
    set y_stripe [lavref::y [dict get $clv d]]
    lavref::stack metal3 $x_vref $y_stripe
    lavref::vwire metal3 $x_vref $y_stripe $y_vref 0.4
    lavref::via via2 $x_vref $y_vref

    # IO1 from XCLM
    lavref::stack metal3 $x_io1 $y_stripe
    lavref::vwire metal3 $x_io1 $y_stripe $y_io1 0.4
    lavref::via via2 $x_io1 $y_io1

    # IO2 stub
    set x_io2 [lavref::x [dict get $swo d]]
    lavref::via via1 $x_io2 $y_stripe
    lavref::vwire metal2 $x_io2 $y_stripe [expr {$y_stripe + 0.8}] 0.3

    # NW and IO3 from XNWL and XCLN
    lavref::paint_box metal1 {*}[lavref::union [dict get $nwl s] [dict get $cln d]]
    set x_nw [expr {([lavref::x [dict get $nwl s]] + [lavref::x [dict get $cln d]]) / 2.0}]
    lavref::via via1 $x_nw $y_stripe
    lavref::vwire metal2 $x_nw $y_stripe $y_nw 0.3
    lavref::track $y_nw $gates [list $x_nw]
    set x_io3 [lavref::x [dict get $nwl d]]
    lavref::via via1 $x_io3 $y_stripe
    lavref::vwire metal2 $x_io3 $y_stripe $y_io3 0.3
    lavref::hwire metal2 $y_io3 $x_diode $x_io3 0.3

    # D9 from XSW9
    set y_p [lavref::y [dict get $sw9 d]]
    lavref::stack metal3 $x_d9 $y_p
    lavref::vwire metal3 $x_d9 $y_p $y_main_d9 0.4
    lavref::via via2 $x_d9 $y_main_d9

    # XSW9 well and its VDD tap
    set source [dict get $sw9 s]
    lassign [dict get $sw9 extent] wx1 wy1 wx2 wy2
    set tap_x2 [expr {$wx1 - 0.15}]
    set tap_x1 [expr {$tap_x2 - 1.0}]
    lavref::paint_box nwell [expr {$tap_x1 - 0.3}] $wy1 $wx2 $wy2
    lavref::tap n $y_p $tap_x1 $tap_x2
    lavref::paint_box metal1 [expr {$tap_x2 - 0.2}] [expr {$y_p - 0.15}] \
        [lindex $source 2] [expr {$y_p + 0.15}]
    set x_vdd [expr {($tap_x1 + $tap_x2) / 2.0}]
    lavref::via via1 $x_vdd $y_p
    lavref::vwire metal2 $x_vdd $y_p [expr {$y_p + 0.8}] 0.3

    # VSS pad on the left spine
    set x_vss [expr {$left + 0.25}]
    lavref::via via1 $x_vss $y_tap_mid
    lavref::vwire metal2 $x_vss $y_tap_mid [expr {$y_tap_mid + 0.8}] 0.3

    # --------------------------------------------------------------------------
    # Ports
    # --------------------------------------------------------------------------

    lavref::pin VDD  metal2 $x_vdd [expr {$y_p + 0.6}]
    lavref::pin VSS  metal2 $x_vss [expr {$y_tap_mid + 0.6}]
    lavref::pin ENI  metal2 [expr {$left + 0.3}] $y_eni
    lavref::pin ENB  metal2 [expr {$left + 0.3}] $y_enb
    lavref::pin IO1  metal2 [expr {$x_io1 + 0.3}] $y_io1
    lavref::pin IO2  metal2 $x_io2 [expr {$y_stripe + 0.6}]
    lavref::pin IO3  metal2 [expr {($x_diode + $x_io3) / 2.0}] $y_io3
    lavref::pin NW   metal2 [expr {$xc - 1.5 * $sink_pitch}] $y_nw
    lavref::pin VREF metal2 [expr {$x_vref + 0.3}] $y_vref
}
