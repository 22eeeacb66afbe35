# ------------------------------------------------------------------------------
# lavref_en.tcl   enable inverters, drawn in Magic
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

proc lavref::draw_lavref_en {} {
    set nfet [lavref::device nfet_01v8 0.42 1 {botc 0}]
    set pfet [lavref::device pfet_01v8 0.42 1 {botc 0}]

    # floor plan
    set width    5.6
    set y_vss    0.25
    set y_n      1.1
    set y_p      3.0
    set y_vdd    4.0
    set y_well   1.9
    set top      4.5
    set y_gate   2.03
    set y_eni    1.5
    set y_enb    2.6
    set x_first  1.3
    set x_second 3.9
    set loop     1.05

    # taps and straps
    lavref::tap p $y_vss 0 $width
    lavref::tap n $y_vdd 0.2 [expr {$width - 0.2}]
    lavref::paint_box nwell 0 $y_well $width $top
    foreach y [list $y_vss $y_vdd] {
        lavref::hwire metal2 $y 0 $width 0.3
        foreach x {0.6 2.6 5.0} {
            lavref::via via1 $x $y
        }
    }

    # --------------------------------------------------------------------------
    # Inverters
    # --------------------------------------------------------------------------
    # Each inverter is one column, nfet under pfet, with the gate pads facing
    # each other across a metal1 joint. The drains meet in a metal1 loop on
    # the right of the column, clear of the gate pads.

    set stages {}
    foreach x [list $x_first $x_second] {
        set n [lavref::align $nfet $x $y_n]
        set p [lavref::align $pfet $x $y_p v]
        lavref::run [dict get $n s] $y_vss
        lavref::run [dict get $p s] $y_vdd

        # gate joint
        set bottom [lindex [dict get $n gt] 3]
        set upper  [lindex [dict get $p gt] 1]
        lavref::vwire metal1 $x $bottom $upper 0.3

        # drain loop
        set x_loop [expr {$x + $loop}]
        foreach stripe [list [dict get $n d] [dict get $p d]] {
            lassign $stripe x1 y1 x2 y2
            lavref::paint_box metal1 $x1 $y1 [expr {$x_loop + 0.15}] $y2
        }
        lavref::vwire metal1 $x_loop [expr {$y_n - 0.15}] [expr {$y_p + 0.15}] 0.34
        lappend stages $x_loop
    }
    lassign $stages x_enb x_eni

    # ENB on to the second gate
    lavref::hwire metal1 $y_gate $x_enb $x_second 0.3

    # --------------------------------------------------------------------------
    # Ports
    # --------------------------------------------------------------------------

    lavref::via via1 $x_first $y_gate
    lavref::hwire metal2 $y_gate 0 $x_first 0.3
    lavref::via via1 $x_eni $y_eni
    lavref::hwire metal2 $y_eni $x_eni $width 0.3
    lavref::via via1 $x_enb $y_enb
    lavref::hwire metal2 $y_enb $x_enb $width 0.3

    lavref::pin VDD metal2 [expr {$width / 2.0}] $y_vdd
    lavref::pin VSS metal2 [expr {$width / 2.0}] $y_vss
    lavref::pin EN  metal2 0.2 $y_gate
    lavref::pin ENI metal2 [expr {$width - 0.2}] $y_eni
    lavref::pin ENB metal2 [expr {$width - 0.2}] $y_enb
}
