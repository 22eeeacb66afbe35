# ------------------------------------------------------------------------------
# lavref_startup.tcl   start-up kick and loop comparator, drawn in Magic
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# metal1 0.3 um wide at x from a box to y
proc lavref::lavref_startup_drop {box x y} {
    lassign $box x1 y1 x2 y2
    lavref::vwire metal1 $x [expr {min($y1, $y)}] [expr {max($y2, $y)}] 0.3
}

# full-height metal1 strap between two stripes of one row
proc lavref::lavref_startup_strap {left right} {
    lassign $left  lx1 ly1 lx2 ly2
    lassign $right rx1 ry1 rx2 ry2
    lavref::paint_box metal1 [expr {min($lx1, $rx1)}] [expr {max($ly1, $ry1)}] \
        [expr {max($lx2, $rx2)}] [expr {min($ly2, $ry2)}]
}

# one metal1 bar over a list of gate pads
proc lavref::lavref_startup_bar {pads} {
    set box {}
    foreach pad $pads {
        set box [lavref::union $box $pad]
    }
    lavref::paint_box metal1 {*}$box
    return $box
}

# Tie a dummy's gate pad and both stripes together and run them to the tap
# centred on tap_y, from the pad when it faces the tap, else from both stripes.
proc lavref::lavref_startup_tie {pins tap_y} {
    lassign [dict get $pins s]  sx1 sy1 sx2 sy2
    lassign [dict get $pins d]  dx1 dy1 dx2 dy2
    lassign [dict get $pins gt] px1 py1 px2 py2
    set low  [expr {min($sy1, $py1)}]
    set high [expr {max($sy2, $py2)}]
    lavref::paint_box metal1 $sx1 $low [expr {$px1 + 0.1}] $high
    lavref::paint_box metal1 [expr {$px2 - 0.1}] $low $dx2 $high
    set pad_y    [expr {($py1 + $py2) / 2.0}]
    set stripe_y [expr {($sy1 + $sy2) / 2.0}]
    if {abs($pad_y - $tap_y) < abs($stripe_y - $tap_y)} {
        set xc [expr {($px1 + $px2) / 2.0}]
        lavref::run [list [expr {$xc - 0.5}] $py1 [expr {$xc + 0.5}] $py2] $tap_y
    } else {
        lavref::run [dict get $pins s] $tap_y
        lavref::run [dict get $pins d] $tap_y
    }
}

# rows of long units, one at each of xs, as row name -> placed units
proc lavref::lavref_startup_rows {cell xs rows} {
    set result [dict create]
    foreach {name y orientation} $rows {
        set units {}
        foreach x $xs {
            lappend units [lavref::align $cell $x $y $orientation]
        }
        dict set result $name $units
    }
    return $result
}

# Levels of a routing channel. Each net takes one metal2 track; nets whose
# spans stay 0.8 um apart share a level. Returns net -> level.
proc lavref::lavref_startup_levels {spans count} {
    set order [lsort -real -index 1 [lmap {net span} $spans {list $net {*}$span}]]
    set ends {}
    set result [dict create]
    foreach item $order {
        lassign $item net low high
        set level 0
        while {$level < [llength $ends] && [lindex $ends $level] + 0.8 > $low} {
            incr level
        }
        if {$level == [llength $ends]} {
            lappend ends $high
        } else {
            lset ends $level $high
        }
        dict set result $net $level
    }
    if {[llength $ends] > $count} {
        error "channel needs [llength $ends] levels, has $count"
    }
    return $result
}

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

proc lavref::draw_lavref_startup {} {
    set long_n   [lavref::device nfet_01v8_lvt 0.42 20  {botc 0}]
    set long_p   [lavref::device pfet_01v8     0.42 20  {botc 0}]
    set pair     [lavref::device nfet_01v8_lvt 3    5   {botc 0}]
    set tail     [lavref::device nfet_01v8_lvt 1.5  10  {botc 0}]
    set copy_nw  [lavref::device nfet_01v8_lvt 0.42 5   {botc 0}]
    set quiet    [lavref::device nfet_01v8_lvt 1.5  0.5 {botc 0}]
    set load     [lavref::device pfet_01v8     1    4   {botc 0}]
    set diode    [lavref::device pfet_01v8     1.5  5   {botc 0}]
    set n_switch [lavref::device nfet_01v8     0.42 1   {botc 0}]
    set n_lvt    [lavref::device nfet_01v8_lvt 0.42 1   {botc 0}]
    set p_switch [lavref::device pfet_01v8     0.42 1   {botc 0}]
    set p_long   [lavref::device pfet_01v8     0.42 5   {botc 0}]

    # --------------------------------------------------------------------------
    # Floor plan
    # --------------------------------------------------------------------------
    # From the bottom: ports, comparator row with the power-down nfets at its
    # left, release sense and limiter rows, logic nfets, logic pfets with the
    # diodes and the comparator load, the pfet chain, then the mirror copy
    # and the power-down pfets under the VDD edge. Metal2 tracks run in the
    # channels between rows and metal3 trunks climb across them.

    set left      -33.3
    set right      33.3
    set pitch      0.6
    set y_vss      0.25
    set y_port     0.75
    set y_za       1.35
    set y_cmp      3.8
    set ch_cmp     [expr {$y_cmp + 1.95}]
    set t0         [expr {$ch_cmp + 2 * $pitch + 0.75}]
    set q0         [expr {$t0 + 0.9}]
    set q1         [expr {$q0 + 1.6}]
    set t1         [expr {$q1 + 0.9}]
    set q2         [expr {$t1 + 0.9}]
    set q3         [expr {$q2 + 1.6}]
    set t2         [expr {$q3 + 0.9}]
    set q4         [expr {$t2 + 0.9}]
    set t3         [expr {$q4 + 1.2}]
    set ch_low     [expr {$t3 + 0.75}]
    set y_n        [expr {$ch_low + $pitch + 0.75}]
    set ch_mid     [expr {$y_n + 1.05}]
    set y_p        [expr {$ch_mid + 2 * $pitch + 1.65}]
    set y_well     [expr {$y_n + 2.6}]
    set ch_up      [expr {$y_p + 1.2}]
    set u0         [expr {$ch_up + $pitch + 0.75}]
    set p0         [expr {$u0 + 0.9}]
    set p1         [expr {$p0 + 1.6}]
    set u1         [expr {$p1 + 0.9}]
    set p2         [expr {$u1 + 0.9}]
    set p3         [expr {$p2 + 1.6}]
    set u2         [expr {$p3 + 0.9}]
    set p4         [expr {$u2 + 0.9}]
    set u3         [expr {$p4 + 1.3}]
    set top        [expr {$u3 + 0.45}]
    set y_top_port [expr {$u3 - 0.5}]
    set channels [dict create \
        cmp   [list $ch_cmp 3] \
        low   [list $ch_low 2] \
        mid   [list $ch_mid 3] \
        up    [list $ch_up  2]]

    # trunk columns on metal3
    set trunk [dict create \
        KICKB -31.645  VDD  -24.155  VSS_L -22.6    KICK  -21.445 \
        C15   -19.245  CG   -17.045  L0    -13.555  DIODE -12.645 \
        GP    -11.355  SENSE -10.5   ENI    5.8     LIVE   16.555 \
        CD     25.845  NB    30.0    VSS_R  31.8   SP    -28.2 \
        ENB    6.6     ENB_D -18.4   BLK   10.2]

    # long rows: three units a row
    set long_x {-22.38 0.0 22.38}

    # --------------------------------------------------------------------------
    # Taps and well
    # --------------------------------------------------------------------------

    foreach y [list $y_vss $t0 $t1 $t2 $t3] {
        lavref::tap p $y $left $right
    }
    foreach y [list $u0 $u1 $u2 $u3] {
        lavref::tap n $y $left $right
    }

    # The well starts above the middle channel, so that the tracks there
    # couple to the substrate and not to VDD.
    lavref::paint_box nwell [expr {$left - 0.2}] $y_well [expr {$right + 0.2}] $top
    foreach y [list $y_vss $u3] {
        lavref::hwire metal2 $y $left $right 0.3
        for {set x -30.0} {$x <= 30.0} {set x [expr {$x + 6.0}]} {
            lavref::via via1 $x $y
        }
    }

    set conns {}

    # --------------------------------------------------------------------------
    # Comparator
    # --------------------------------------------------------------------------
    # One row, dummy A1 B A2 dummy. The two ZA units sit on either side of
    # the ZB unit, so the 2:1 pair shares its centroid and a linear gradient
    # leaves the -24 mV threshold unchanged. A1 and A2 mirror each other
    # about B, drains outside and sources inside. Gates face down on to the
    # ports, diffusions climb to the channel above. B stands under the LIVE
    # trunk, so LIVE has no track of its own here.

    set x_za 7.71
    set x_zb 13.91
    set x_za2 20.11
    set row [dict create]
    foreach {name cell x} [list \
        ct $tail -7.79  dummy_l $pair 1.51  a1 $pair $x_za \
        b $pair $x_zb  a2 $pair $x_za2  dummy_r $pair 26.31] {
        dict set row $name [lavref::align $cell $x $y_cmp v]
    }
    foreach name {dummy_l dummy_r} {
        lavref::lavref_startup_tie [dict get $row $name] $y_vss
    }

    # pair and tail
    foreach {name left_net right_net} {
        a1  CD CT
        b   CT LIVE
        a2  CT CD
        ct  {} CT
    } {
        set device [dict get $row $name]
        if {$left_net ne ""} {
            lappend conns [list cmp $left_net [dict get $device s]]
        }
        lappend conns [list cmp $right_net [dict get $device d]]
    }
    lavref::run [dict get $row ct s] $t0

    # ZA across A1 and A2, ZB and NW straight down to their ports
    foreach x [list $x_za $x_za2] name {a1 a2} {
        lavref::lavref_startup_drop [dict get $row $name gt] $x $y_za
        lavref::via via1 $x $y_za
    }
    lavref::hwire metal2 $y_za $x_za $x_za2 0.3
    lavref::vwire metal2 $x_za [expr {$y_port - 0.15}] $y_za 0.3
    lavref::lavref_startup_drop [dict get $row b gt] $x_zb $y_port
    lavref::via via1 $x_zb $y_port
    set tail_bar [dict get $row ct gt]
    set x_nw [lindex [lavref::centre $tail_bar] 0]
    lavref::lavref_startup_drop $tail_bar $x_nw $y_port
    lavref::via via1 $x_nw $y_port

    # --------------------------------------------------------------------------
    # Power-down nfets and the NW copy
    # --------------------------------------------------------------------------
    # Left of the tail in the same row. XSPN, XDNE and XCGE stand under the
    # trunks of SP, KICK and CG and reach them with a via stack, XNC and XCTN
    # climb to the channel above. The ENB gates drop on to a metal2 run to
    # the ENB trunk, the XNC gate on to the NW port run.

    set y_enb 2.1
    set low_row [dict create]
    foreach {name cell x} [list \
        spn $n_switch -28.845  nc $copy_nw -24.83  dne $n_switch -20.8 \
        cge $n_switch -17.69   ctn $n_switch -15.0] {
        dict set low_row $name [lavref::align $cell $x $y_cmp v]
    }
    foreach {name key} {spn s  nc s  dne d  cge s  ctn s} {
        lavref::run [dict get $low_row $name $key] $t0
    }
    foreach {name key net} {nc d BLK  ctn d CT} {
        lappend conns [list cmp $net [dict get $low_row $name $key]]
    }
    set low_stacks [dict create]
    foreach {name key net} {spn d SP  dne s KICK  cge d CG} {
        set stripe [dict get $low_row $name $key]
        dict set low_stacks $net [lindex [lavref::centre $stripe] 1]
        lavref::paint_box metal1 [expr {min([lindex $stripe 0], [dict get $trunk $net] - 0.16)}] \
            [lindex $stripe 1] [expr {max([lindex $stripe 2], [dict get $trunk $net] + 0.16)}] \
            [lindex $stripe 3]
    }
    foreach name {spn dne cge ctn} {
        set pad [dict get $low_row $name gt]
        set x [lindex [lavref::centre $pad] 0]
        lavref::lavref_startup_drop $pad $x $y_enb
        lavref::via via1 $x $y_enb
    }
    set x_first [lindex [lavref::centre [dict get $low_row spn gt]] 0]
    lavref::hwire metal2 $y_enb $x_first [dict get $trunk ENB] 0.3
    set pad [dict get $low_row nc gt]
    set x [lindex [lavref::centre $pad] 0]
    lavref::lavref_startup_drop $pad $x $y_port
    lavref::via via1 $x $y_port
    lavref::hwire metal2 $y_port $x $x_nw 0.3

    # --------------------------------------------------------------------------
    # Release sense and limiter
    # --------------------------------------------------------------------------
    # Rows are paired on a shared gate bar with the diffusion sides facing
    # the taps. XMD1 to XMD6 take rows q0 and q1 on NB. The limiter XLM1 to
    # XLM7 snakes through q4, q3 and q2 from L0 at the left end of q4, with
    # its gate bars on the VDD trunk, and XMD7 fills the last slot of q2 with
    # its own gate pad.

    set rows [lavref::lavref_startup_rows $long_n $long_x \
        [list q0 $q0 0 q1 $q1 v q2 $q2 0 q3 $q3 v q4 $q4 0]]

    # XMD1 to XMD6, sources to the taps, drains on a track at the row
    foreach {name tap} [list q0 $t0 q1 $t1] {
        set drains {}
        foreach unit [dict get $rows $name] {
            lavref::run [dict get $unit s] $tap
            lappend drains [dict get $unit d]
        }
        set y [dict get [list q0 $q0 q1 $q1] $name]
        lavref::track $y $drains
    }

    # XMD7 joins at the right end
    lavref::via via1 32.525 $q2
    lavref::vwire metal2 32.525 $q0 $q2 0.3

    # series links inside the rows
    foreach name {q3 q4} {
        set units [dict get $rows $name]
        foreach index {0 1} {
            lavref::lavref_startup_strap [dict get [lindex $units $index] d] \
                [dict get [lindex $units [expr {$index + 1}]] s]
        }
    }
    # The middle slot of q2 is a dummy between the VSS end of XLM7 and XMD7.
    set units [dict get $rows q2]
    lavref::lavref_startup_strap [dict get [lindex $units 0] d] [dict get [lindex $units 1] s]
    lavref::lavref_startup_strap [dict get [lindex $units 1] d] [dict get [lindex $units 2] s]
    lavref::run [dict get [lindex $units 1] d] $t1
    lavref::lavref_startup_tie [lindex $units 1] $t1

    # L3 across T2 on metal2, L6 round the end of the q2 and q3 bar
    lavref::via via1 32.525 $q3
    lavref::via via1 32.525 $q4
    lavref::vwire metal2 32.525 $q3 $q4 0.3
    lavref::hwire metal1 $q2 -32.41 -33.15 0.3
    lavref::hwire metal1 $q3 -32.41 -33.15 0.3
    lavref::vwire metal1 -33.0 [expr {$q2 - 0.15}] [expr {$q3 + 0.15}] 0.3

    # gate bars
    set pads {}
    foreach name {q0 q1} {
        foreach unit [dict get $rows $name] {
            lappend pads [dict get $unit gt]
        }
    }
    lavref::lavref_startup_bar $pads
    set pads {}
    foreach unit [lrange [dict get $rows q2] 0 1] {
        lappend pads [dict get $unit gt]
    }
    foreach unit [dict get $rows q3] {
        lappend pads [dict get $unit gt]
    }
    lavref::lavref_startup_bar [lrange $pads 2 end]
    lavref::lavref_startup_bar [list [lindex $pads 0] [lindex $pads 2]]
    set pads {}
    foreach unit [dict get $rows q4] {
        lappend pads [dict get $unit gt]
    }
    set q4_bar [lavref::lavref_startup_bar $pads]

    # L0 from the left end of q4 along the row to its trunk
    set l0 [dict get [lindex [dict get $rows q4] 0] s]
    lavref::track $q4 [list $l0] [list [dict get $trunk L0]]
    lavref::via via2 [dict get $trunk L0] $q4

    # --------------------------------------------------------------------------
    # Logic nfets
    # --------------------------------------------------------------------------
    # One row with the gates up. Each column stands under the pfet that
    # shares its gate net, so most gates meet across the middle channel on
    # one metal1 joint.

    set logic [dict create]
    foreach {name cell x} [list \
        in1 $n_lvt -31.0  in2 $n_lvt -28.8  inf $n_switch -24.8 \
        dn $n_switch -20.8  cgn $n_switch -18.6  cgp $n_switch -16.4 \
        ks $n_switch -14.2  sg $n_switch -12.0  cdk $n_switch -9.9 \
        ebn $n_switch 6.0 \
        quiet $quiet 16.16  ln $n_switch 19.0] {
        dict set logic $name [lavref::align $cell $x $y_n]
    }

    # XNQ gate and source to VSS, drain under the LIVE trunk
    set device [dict get $logic quiet]
    lassign [dict get $device s]  sx1 sy1 sx2 sy2
    lassign [dict get $device gt] px1 py1 px2 py2
    lavref::paint_box metal1 $sx1 [expr {$sy2 - 0.3}] [expr {$px1 + 0.2}] $py2
    lavref::run [dict get $device s] $t3
    lappend conns [list low LIVE [dict get $device d]]
    lavref::lavref_startup_strap [dict get $logic in1 d] [dict get $logic in2 s]
    lavref::lavref_startup_strap [dict get $logic dn d]  [dict get $logic cgn s]
    lavref::lavref_startup_strap [dict get $logic cgn d] [dict get $logic cgp s]
    lavref::lavref_startup_strap [dict get $logic cgp d] [dict get $logic ks s]
    lavref::run [dict get $logic in2 d] $t3
    lavref::run [dict get $logic dn d]  $t3
    lavref::run [dict get $logic ebn s] $t3
    lavref::run [dict get $logic ln s]  $t3
    foreach {name key net} {
        in1 s KICKB   in2 s SN    inf s SN    inf d VDD
        dn  s KICK    cgp s CG    ks  s DIODE ks  d L0
        sg  s DIODE   sg  d GP    cdk s DIODE cdk d CD
        ebn d ENB     ln  d LIVE
    } {
        lappend conns [list low $net [dict get $logic $name $key]]
    }
    set n_sense [lavref::lavref_startup_bar [list [dict get $logic in1 gt] [dict get $logic in2 gt]]]
    set n_kick  [lavref::lavref_startup_bar [list [dict get $logic cgp gt] [dict get $logic ks gt] [dict get $logic sg gt]]]

    # --------------------------------------------------------------------------
    # Logic pfets, diodes and comparator load
    # --------------------------------------------------------------------------
    # One row with the gates down. The load is dummy XCL2 XCL1 dummy, the
    # pair mirrored about its shared VDD stripe. LIVE runs only between XPDF
    # and XCL2 at the right, away from DIODE and CD, because its coupling to
    # nodes that follow VDD kept the comparator from re-arming after a supply
    # dip. XPRE, XPDF and XPDB share their diffusions, and the slot of a
    # third diode unit stays empty.

    set upper [dict create]
    foreach {name cell x} [list \
        ip2 $p_switch -31.0  ip1 $p_switch -28.8  ipf $p_long -24.8 \
        dp $p_switch -20.8  dpe $p_switch -18.6  pcs $p_switch -16.4 \
        pu $p_switch -14.2 \
        pd1 $diode -10.2  pd2 $diode -4.2 \
        pre $p_switch 5.8  pdf $p_switch 8.0  pdb $p_switch 10.2 \
        dummy_l $load 13.7  cl2 $load 18.7  cl1 $load 23.7  dummy_r $load 28.7] {
        dict set upper $name [lavref::align $cell $x $y_p v]
    }
    foreach name {dummy_l dummy_r} {
        lavref::lavref_startup_tie [dict get $upper $name] $u0
    }
    lavref::lavref_startup_strap [dict get $upper ip2 d] [dict get $upper ip1 s]
    lavref::lavref_startup_strap [dict get $upper cl2 d] [dict get $upper cl1 s]
    lavref::lavref_startup_strap [dict get $upper pre d] [dict get $upper pdf s]
    lavref::lavref_startup_strap [dict get $upper pdf d] [dict get $upper pdb s]
    lavref::lavref_startup_strap [dict get $upper dp d]  [dict get $upper dpe s]
    foreach {name key} {
        ip2 s  dpe d  pu s  pre s  pdf d  pd1 s  pd2 d  cl2 d
    } {
        lavref::run [dict get $upper $name $key] $u0
    }
    foreach {name key net} {
        ip1 s SP     ip1 d KICKB  ipf s SP     ipf d VSS_L
        dp  s KICK   pcs s C15    pcs d SENSE  pu  d DIODE
        pre d SENSE  pdb d SENSE  pd1 d DIODE  pd2 s DIODE
        cl2 s LIVE   cl1 d CD
    } {
        lappend conns [list up $net [dict get $upper $name $key]]
    }
    set p_sense [lavref::lavref_startup_bar [list [dict get $upper ip2 gt] [dict get $upper ip1 gt]]]
    set p_diode [lavref::lavref_startup_bar [list [dict get $upper pd1 gt] [dict get $upper pd2 gt]]]
    set p_load  [lavref::lavref_startup_bar [list [dict get $upper cl2 gt] [dict get $upper cl1 gt]]]

    # gate joints across the middle channel
    set joints {}
    foreach {net lower higher x} [list \
        SENSE $n_sense $p_sense -29.9 \
        KICKB [dict get $logic inf gt] [dict get $upper ipf gt] -24.8 \
        KICKB [dict get $logic dn gt]  [dict get $upper dp gt]  -20.8 \
        KICK  $n_kick [dict get $upper pu gt] -14.2] {
        set y1 [lindex $lower 3]
        set y2 [lindex $higher 1]
        lavref::vwire metal1 $x $y1 $y2 0.3
        lappend conns [list mid $net [list [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2]]
    }

    # gate stubs into the middle channel
    foreach {net box x} [list \
        ENI   [dict get $upper pre gt] 5.8 \
        LIVE  [dict get $upper pdf gt] 8.0 \
        BLK   [dict get $upper pdb gt] 10.2 \
        ENI   [dict get $logic ebn gt] 6.3 \
        ENB   [dict get $logic ln gt] 19.0 \
        KICKB [dict get $logic cgn gt] -18.6 \
        KICKB [dict get $upper pcs gt] -16.4 \
        KICK  [dict get $logic cdk gt] -9.9 \
        DIODE $p_diode -12.645 \
        CD    $p_load  21.2] {
        lappend conns [list mid $net [list [expr {$x - 0.15}] [lindex $box 1] [expr {$x + 0.15}] [lindex $box 3]] $x]
    }

    # --------------------------------------------------------------------------
    # Kick copy chain
    # --------------------------------------------------------------------------
    # XPC1 to XPC12 snake down from VDD at the left end of p3 to C15 at the
    # left end of p0. Links between the rows of a pair go round the end of
    # their gate bar on metal1, links across a tap on metal2.

    set chain [lavref::lavref_startup_rows $long_p $long_x \
        [list p0 $p0 0 p1 $p1 v p2 $p2 0 p3 $p3 v]]
    dict for {name units} $chain {
        foreach index {0 1} {
            lavref::lavref_startup_strap [dict get [lindex $units $index] d] \
                [dict get [lindex $units [expr {$index + 1}]] s]
        }
    }
    lavref::run [dict get [lindex [dict get $chain p3] 0] s] $u2
    lavref::via via1 -32.525 $p1
    lavref::via via1 -32.525 $p2
    lavref::vwire metal2 -32.525 $p1 $p2 0.3
    foreach {lower higher} [list $p0 $p1 $p2 $p3] {
        lavref::hwire metal1 $lower 32.41 33.15 0.3
        lavref::hwire metal1 $higher 32.41 33.15 0.3
        lavref::vwire metal1 33.0 [expr {$lower - 0.15}] [expr {$higher + 0.15}] 0.3
    }
    set cg_points {}
    foreach pair {{p0 p1} {p2 p3}} {
        set pads {}
        foreach name $pair {
            foreach unit [dict get $chain $name] {
                lappend pads [dict get $unit gt]
            }
        }
        set box [lavref::lavref_startup_bar $pads]
        lappend cg_points [lindex [lavref::centre $box] 1]
    }

    # C15 from the left end of p0 along the row to its trunk
    set c15 [dict get [lindex [dict get $chain p0] 0] s]
    lavref::track $p0 [list $c15] [list [dict get $trunk C15]]
    lavref::via via2 [dict get $trunk C15] $p0

    # --------------------------------------------------------------------------
    # Mirror copy and power-down pfets
    # --------------------------------------------------------------------------
    # The top row, gates up. The gate bar of XGC crosses the GP trunk and
    # meets the GP port on metal2, the bar of XBLP, XEBP and XCDP meets the
    # ENI port in the same way. BLK runs on metal2 over the tap below to its
    # trunk, and CD reaches the MIM plate on metal4.

    set top_row [dict create]
    foreach {name cell x} [list \
        gc $long_p -8.1  blp $p_switch 3.6 \
        ebp $p_switch 5.8  cdp $p_switch 8.0] {
        dict set top_row $name [lavref::align $cell $x $p4]
    }
    foreach {name key} {gc s  cdp s} {
        lavref::run [dict get $top_row $name $key] $u2
    }
    lavref::lavref_startup_strap [dict get $top_row blp d] [dict get $top_row ebp s]
    lavref::run [dict get $top_row blp d] $u2

    # stripe and gate levels of the row
    set y_stripe [lindex [lavref::centre [dict get $top_row blp s]] 1]
    set y_gate   [lindex [lavref::centre [dict get $top_row blp gt]] 1]
    set y_blk    $u2

    # gate bars on to the GP and ENI port runs
    lavref::via via1 [dict get $trunk GP] $y_gate
    set eni_bar [lavref::lavref_startup_bar [list [dict get $top_row blp gt] \
        [dict get $top_row ebp gt] [dict get $top_row cdp gt]]]
    lavref::via via1 [dict get $trunk ENI] $y_gate

    # BLK from XGC and XBLP to its trunk
    foreach {name key} {gc d  blp s} {
        set x [lavref::x [dict get $top_row $name $key]]
        lavref::via via1 $x $y_stripe
        lavref::vwire metal2 $x $y_blk $y_stripe 0.3
    }
    lavref::hwire metal2 $y_blk [lavref::x [dict get $top_row gc d]] [dict get $trunk BLK] 0.3

    # gate bars join the port runs on metal2
    foreach name {GP ENI} {
        lavref::vwire metal2 [dict get $trunk $name] $y_gate $y_top_port 0.3
    }

    # --------------------------------------------------------------------------
    # Channels
    # --------------------------------------------------------------------------

    # trunk: channels it lands in
    set landings [dict create \
        KICKB {low mid up}  VDD {low}  VSS_L {up}  KICK {low mid up} \
        C15 {up}  CG {low}  L0 {low}  DIODE {low mid up}  GP {low} \
        SENSE {mid up}  ENI {mid}  LIVE {cmp low mid up}  CD {cmp low mid up} \
        SP {up}  ENB {low mid}  BLK {cmp mid}]

    set spans [dict create]
    foreach conn $conns {
        lassign $conn channel net box x
        if {$x eq ""} {
            set x [lindex [lavref::centre $box] 0]
        }
        dict lappend spans $channel $net $x
    }
    dict for {name targets} $landings {
        set net [lindex [split $name _] 0]
        if {$name eq "VSS_L"} {
            set net VSS_L
        }
        foreach channel $targets {
            dict lappend spans $channel $net [dict get $trunk $name]
        }
    }
    set levels [dict create]
    set track_y [dict create]
    dict for {channel nets} $spans {
        set ranges {}
        foreach {net x} $nets {
            if {[dict exists $ranges $net]} {
                lassign [dict get $ranges $net] low high
                dict set ranges $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
            } else {
                dict set ranges $net [list $x $x]
            }
        }
        lassign [dict get $channels $channel] base count
        set assigned [lavref::lavref_startup_levels $ranges $count]
        dict for {net range} $ranges {
            set y [expr {$base + $pitch * [dict get $assigned $net]}]
            dict set track_y $channel $net $y
            lassign $range low high
            lavref::hwire metal2 $y $low $high 0.3
        }
    }

    # stubs from the pins down or up to their tracks
    foreach conn $conns {
        lassign $conn channel net box x
        set y [dict get $track_y $channel $net]
        if {$x eq ""} {
            set x [lindex [lavref::centre $box] 0]
            lavref::run $box $y
        } else {
            lavref::lavref_startup_drop $box $x $y
        }
        lavref::via via1 $x $y
    }

    # --------------------------------------------------------------------------
    # Trunks
    # --------------------------------------------------------------------------

    # points off the channels: stacks on metal1 and vias on metal2
    set stacks [dict create \
        VDD   [list $u0 $u1 $u2 [lindex [lavref::centre $q4_bar] 1] [expr {$q2 + 0.8}]] \
        VSS_L [list $t3] \
        CG    [concat $cg_points [list [dict get $low_stacks CG]]] \
        KICK  [list [dict get $low_stacks KICK]] \
        SP    [list [dict get $low_stacks SP]] \
        ENB   [list $y_stripe] \
        ENB_D [list [lavref::y [dict get $upper dpe gt]]] \
        NB    [list [expr {$q0 + 0.8}] [expr {$q2 + 0.485}]] \
        VSS_R [list $t0 $t1 $t2 $t3]]
    set vias [dict create \
        VDD   [list $u3] \
        C15   [list $p0] \
        L0    [list $q4] \
        GP    [list $y_top_port] \
        ENI   [list $y_top_port] \
        SENSE [list $q1] \
        NB    [list $y_port] \
        ENB   [list $y_enb] \
        ENB_D [list $y_enb] \
        BLK   [list $y_blk] \
        VSS_R [list $y_vss]]

    dict for {name x} $trunk {
        set net [lindex [split $name _] 0]
        if {$name eq "VSS_L"} {
            set net VSS_L
        }
        set ys {}
        if {[dict exists $landings $name]} {
            foreach channel [dict get $landings $name] {
                set y [dict get $track_y $channel $net]
                lappend ys $y
                lavref::via via2 $x $y
            }
        }
        if {[dict exists $stacks $name]} {
            foreach y [dict get $stacks $name] {
                lappend ys $y
                lavref::stack metal3 $x $y
            }
        }
        if {[dict exists $vias $name]} {
            foreach y [dict get $vias $name] {
                lappend ys $y
                lavref::via via2 $x $y
            }
        }
        set ys [lsort -real $ys]
        lavref::vwire metal3 $x [expr {[lindex $ys 0] - 0.2}] [expr {[lindex $ys end] + 0.2}] 0.4
    }

    # --------------------------------------------------------------------------
    # Load gate capacitor
    # --------------------------------------------------------------------------
    # XCC lies over the right unit of the kick copy chain, clear of every
    # metal3 trunk, so its VDD bottom plate shields the chain and couples
    # into no signal of the comparator. It is drawn 10 x 5 um rather than
    # square because the plate must keep 1.2 um from the tops of the
    # channel trunks and its metal4 2 um from the top edge, where the macro
    # runs metal4 out of the ports. The top plate takes CD on a metal4 riser
    # from the top of the CD trunk, and a metal3 strap joins the bottom
    # plate to the VDD rail.

    set mim [lavref::device cap_mim_m3_1 10 5]
    set x_cd  [dict get $trunk CD]
    set x_cap [expr {$x_cd - 1.0}]
    set y_cap [expr {$top - 5.7}]
    set plate [dict get [lavref::put $mim $x_cap $y_cap] extent]

    # XCDP drain on metal4 into the plate
    set x_cdp [lavref::x [dict get $top_row cdp d]]
    set y_cd4 [expr {$top - 4.6}]
    lavref::stack metal3 $x_cdp $y_stripe
    lavref::vwire metal3 $x_cdp $y_cd4 [expr {$y_stripe + 0.2}] 0.4
    lavref::via via3 $x_cdp $y_cd4
    lavref::hwire metal4 $y_cd4 $x_cdp $x_cap 0.4

    set y_riser [dict get $track_y up CD]
    lavref::via via3 $x_cd $y_riser
    lavref::vwire metal4 $x_cd $y_riser $y_cap 0.4

    lavref::paint_box metal3 [expr {$x_cap + 0.5}] [lindex $plate 3] \
        [expr {$x_cap + 3.5}] [expr {$u3 + 0.2}]
    foreach dx {1.0 2.0 3.0} {
        lavref::via via2 [expr {$x_cap + $dx}] $u3
    }

    # --------------------------------------------------------------------------
    # Ports
    # --------------------------------------------------------------------------

    # Labels sit beside the via2 on the pad, because a label on the via
    # itself is written to metal3.
    foreach name {GP ENI NB} {
        set x [dict get $trunk $name]
        set y [expr {$name eq "NB" ? $y_port : $y_top_port}]
        lavref::hwire metal2 $y [expr {$x - 0.45}] [expr {$x + 0.45}] 0.3
    }

    lavref::pin VDD metal2 0.0 $u3
    lavref::pin VSS metal2 0.0 $y_vss
    lavref::pin ENI metal2 [expr {[dict get $trunk ENI] + 0.3}] $y_top_port
    lavref::pin NB  metal2 [expr {[dict get $trunk NB] + 0.3}] $y_port
    lavref::pin GP  metal2 [expr {[dict get $trunk GP] - 0.3}] $y_top_port
    lavref::pin ZA  metal2 $x_za $y_port
    lavref::pin ZB  metal2 $x_zb $y_port
    lavref::pin NW  metal2 $x_nw $y_port
}
