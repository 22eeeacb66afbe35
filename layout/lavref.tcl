# ------------------------------------------------------------------------------
# lavref.tcl   places and wires the six blocks into the macro
# ------------------------------------------------------------------------------
# Run from the project's root, after layout/lavref_core.tcl and
# layout/lavref_support.tcl, as
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/lavref.tcl
# It writes build/layout/lavref.gds and build/layout/lavref.lef.

set source_folder [file normalize [file dirname [info script]]]
set build_folder  [file normalize build/layout]
source [file join $source_folder lavref_lib.tcl]

namespace eval lavref::macro {
    variable blocks {lavref_en lavref_mirror lavref_bias lavref_ota lavref_out lavref_startup}
    variable ports  [dict create]
    variable origin [dict create]
    variable outline {}
    variable segments {}

    # routing layers: metal3 runs across in the channels, metal4 up and down
    variable track_width 0.4
    variable power_width 1.0
    variable vertical_width 0.4
}

# ------------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------------

# Port labels of a built block as a dict of name -> {layer x y} in the
# block's own um, read from its .mag file. A label on metal2 next to one of
# the block's own via2 cuts is taken at that cut on metal3, because a second
# via2 beside it would break the cut spacing.
proc lavref::macro::read_ports {cell} {
    set path [file join $::build_folder $cell $cell.mag]
    if {![file isfile $path]} {
        error "$cell is not built: no $path"
    }
    set contents [lavref::read_mag $path]
    set cuts {}
    foreach rect [dict get $contents rects] {
        lassign $rect layer x1 y1 x2 y2
        if {$layer eq "via2"} {
            lappend cuts [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
        }
    }
    set labels [dict get $contents labels]
    if {$labels eq {}} {
        error "$cell has no port labels in $path"
    }

    set result [dict create]
    foreach label $labels {
        lassign $label name label_layer x y
        if {$label_layer eq "metal2"} {
            foreach cut $cuts {
                lassign $cut cx cy
                if {abs($cx - $x) < 0.6 && abs($cy - $y) < 0.6} {
                    set label_layer metal3
                    set x $cx
                    set y $cy
                    break
                }
            }
        }
        dict set result $name [list $label_layer $x $y]
    }
    return $result
}

# A block's outline in its own um, from the block loaded as the edit cell
proc lavref::macro::own_outline {cell} {
    load $cell -quiet
    select top cell
    set scale [cif scale out]
    set result [lmap value [box values] {expr {$value * $scale}}]
    select clear
    load $lavref::top -quiet
    return $result
}

# Place a block with the lower left of its outline at (x, y) um and record
# where its ports land. Returns the placed outline.
proc lavref::macro::put {cell x y} {
    variable ports
    variable origin

    lassign [own_outline $cell] x1 y1 x2 y2
    getcell $cell child ll parent ${x}um ${y}um
    select clear
    set ox [grid [expr {$x - $x1}]]
    set oy [grid [expr {$y - $y1}]]
    dict set origin $cell [list $ox $oy]

    dict for {name port} [read_ports $cell] {
        lassign $port layer px py
        dict set ports $cell $name [list $layer [grid [expr {$px + $ox}]] [grid [expr {$py + $oy}]]]
    }
    return [list $x $y [grid [expr {$x + $x2 - $x1}]] [grid [expr {$y + $y2 - $y1}]]]
}

# nearest point of the 5 nm grid
proc lavref::macro::grid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc lavref::macro::port_of {cell name} {
    variable ports
    if {![dict exists $ports $cell $name]} {
        error "$cell has no port $name"
    }
    return [dict get $ports $cell $name]
}

# ------------------------------------------------------------------------------
# Routes
# ------------------------------------------------------------------------------

# Vias from a port's layer up to metal4, or to the metal named, at (x, y).
# A label on via1 sits on both metal1 and metal2.
# A stack through metal3 gets a pad of the metal's least area.
proc lavref::macro::rise_to {top layer x y} {
    set level {metal1 1 via1 2 metal2 2 metal3 3 metal4 4}
    set from [dict get $level $layer]
    set to   [dict get $level $top]
    for {set metal $from} {$metal < $to} {incr metal} {
        lavref::via via$metal $x $y
    }
    if {$from < 3 && $to > 3} {
        lavref::paint_box metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
}

proc lavref::macro::rise {layer x y} {
    rise_to metal4 $layer $x $y
}

# A net on one metal3 track at height y. Each point {layer x y} rises to
# metal4 and runs up or down to the track, where a via3 joins it.
proc lavref::macro::net {name track points {width {}}} {
    variable track_width
    variable vertical_width
    if {$width eq ""} {
        set width $track_width
    }
    set xs {}
    foreach point $points {
        lassign $point layer x y jog
        if {$jog ne ""} {
            rise_to metal3 $layer $x $y
            horizontal $name $y $x $jog $track_width
            set x $jog
            set layer metal3
        }
        rise $layer $x $y
        if {abs($y - $track) > 0.001} {
            vertical $name $x $y $track
        }
        lavref::via via3 $x $track
        lappend xs $x
    }
    set xs [lsort -real $xs]
    horizontal $name $track [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}] $width
}

# metal4 and metal3 runs, kept for the spacing check
proc lavref::macro::vertical {name x y1 y2 {width {}}} {
    variable vertical_width
    variable segments
    if {$width eq ""} {
        set width $vertical_width
    }
    lavref::vwire metal4 $x $y1 $y2 $width
    set half [expr {max($width, 0.38) / 2.0}]
    lappend segments [list metal4 $name [expr {$x - $half}] [expr {min($y1, $y2) - 0.2}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + 0.2}]]
}

proc lavref::macro::horizontal {name y x1 x2 width} {
    variable segments
    lavref::hwire metal3 $y $x1 $x2 $width
    set half [expr {max($width, 0.40) / 2.0}]
    lappend segments [list metal3 $name [expr {min($x1, $x2)}] [expr {$y - $half}] \
        [expr {max($x1, $x2)}] [expr {$y + $half}]]
}

# Two runs of different nets on one metal closer than 0.3 um would short or
# break the spacing rule, and Magic would only show it as an LVS mismatch.
proc lavref::macro::check_spacing {} {
    variable segments
    set problems {}
    set count [llength $segments]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $segments $i] layer name ax1 ay1 ax2 ay2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $segments $j] other_layer other bx1 by1 bx2 by2
            if {$layer ne $other_layer || $name eq $other} {
                continue
            }
            if {$ax1 < $bx2 + 0.3 && $bx1 < $ax2 + 0.3 && $ay1 < $by2 + 0.3 && $by1 < $ay2 + 0.3} {
                lappend problems "$layer $name [format {%.2f %.2f %.2f %.2f} $ax1 $ay1 $ax2 $ay2] and $other [format {%.2f %.2f %.2f %.2f} $bx1 $by1 $bx2 $by2]"
            }
        }
    }
    if {$problems ne {}} {
        error "routes too close: [join $problems {; }]"
    }
}

# ------------------------------------------------------------------------------
# Macro
# ------------------------------------------------------------------------------

# Where a route leaves a block: the port's label, or another point of the
# same shape where the label sits on a via or too close to another port
# (layer, x and y in the block's own um). A fourth value is the x of a metal3
# jog out of the block, where the route turns up or down.
namespace eval lavref::macro {
    variable taps {
        lavref_bias    VDD  {metal1   3.0  64.305}
        lavref_bias    ENB  {metal1  -3.0  62.965}
        lavref_mirror  ENI  {metal2  52.0  40.0  54.8}
        lavref_en      VDD  {metal2   1.5   4.0}
        lavref_en      VSS  {metal2   4.0   0.25}
        lavref_en      ENI  {metal2   5.3   1.5}
        lavref_en      ENB  {metal2   3.0   2.6}
        lavref_out     ENI  {metal2   3.0   0.5}
        lavref_out     ENB  {metal2   5.2   1.1}
    }
}

# A block's port as {layer x y} in the macro's um, at its tap point
proc lavref::macro::at {cell name} {
    variable taps
    variable origin
    foreach {tap_cell tap_name point} $taps {
        if {$tap_cell eq $cell && $tap_name eq $name} {
            lassign $point layer x y jog
            lassign [dict get $origin $cell] ox oy
            set result [list $layer [grid [expr {$x + $ox}]] [grid [expr {$y + $oy}]]]
            if {$jog ne ""} {
                lappend result [grid [expr {$jog + $ox}]]
            }
            return $result
        }
    }
    return [port_of $cell $name]
}

proc lavref::draw_lavref {} {
    namespace upvar ::lavref::macro outline outline

    # floor plan: core below, support blocks above the routing channel, and
    # 1 um below the core for the vias on its lowest ports
    set y_row  81.0
    lavref::macro::put lavref_bias      0.0   1.0
    lavref::macro::put lavref_out     139.0   1.0
    lavref::macro::put lavref_en        4.5  $y_row
    lavref::macro::put lavref_mirror   12.0  $y_row
    lavref::macro::put lavref_ota      68.6  $y_row
    lavref::macro::put lavref_startup 115.6  $y_row
    set right 184.6
    set top   132.6
    set outline [list 0 0 $right $top]

    # channel between the rows, one metal3 track a net
    set channel {
        VSS 67.8  {lavref_bias lavref_out lavref_en lavref_ota lavref_startup}
        VDD 69.3  {lavref_bias lavref_out lavref_en}
        ENB 70.6  {lavref_bias lavref_out lavref_en}
        ENI 71.4  {lavref_out lavref_en}
        NB  72.2  {lavref_bias lavref_startup}
        ZB  73.0  {lavref_bias lavref_ota lavref_startup}
        ZA  73.8  {lavref_bias lavref_ota lavref_startup}
        IB  74.6  {lavref_bias lavref_mirror}
        IA  75.4  {lavref_bias lavref_mirror}
        IO3 76.2  {lavref_out lavref_mirror}
        IO2 77.0  {lavref_out lavref_mirror}
        IO1 77.8  {lavref_out lavref_mirror}
        NW  78.6  {lavref_out lavref_ota lavref_startup}
    }

    # channel above the support blocks
    set upper {
        GP  128.6 {lavref_mirror lavref_ota lavref_startup}
        VDD 129.8 {lavref_mirror lavref_ota lavref_startup}
        ENI 131.0 {lavref_mirror lavref_startup}
        ENB 131.8 {lavref_ota}
    }

    # spines joining the two channels on the left
    set spines {VDD 1.0 ENI 2.2 ENB 3.2}

    set tracks [dict create]
    foreach {name y cells} [concat $channel $upper] {
        set points [lmap cell $cells {lavref::macro::at $cell $name}]
        if {[dict exists $spines $name]} {
            lappend points [list metal4 [dict get $spines $name] $y]
        }
        set width [expr {$name in {VDD VSS} ? $::lavref::macro::power_width : {}}]
        lavref::macro::net $name $y $points $width
        dict lappend tracks $name $y
    }
    dict for {name x} $spines {
        lassign [dict get $tracks $name] low high
        lavref::macro::vertical $name $x $low $high
    }

    # VREF up out of lavref_out and across to the right edge between two
    # VSS shields, away from EN, ENI and ENB
    set y_vref 46.0
    lassign [lavref::macro::at lavref_out VREF] layer x_vref y_out
    lavref::macro::rise $layer $x_vref $y_out
    lavref::macro::vertical VREF $x_vref $y_out $y_vref
    lavref::via via3 $x_vref $y_vref
    lavref::macro::horizontal VREF $y_vref [expr {$x_vref - 0.2}] $right 0.4
    set x_tie [expr {$right - 0.6}]
    foreach y_shield [list [expr {$y_vref - 1.2}] [expr {$y_vref + 1.2}]] {
        lavref::macro::horizontal VSS $y_shield [expr {$x_vref - 1.0}] $right 0.4
        lavref::via via3 $x_tie $y_shield
    }
    set y_vss [lindex [dict get $tracks VSS] 0]
    lavref::macro::vertical VSS $x_tie [expr {$y_vref - 1.2}] $y_vss
    lavref::via via3 $x_tie $y_vss
    lavref::macro::horizontal VSS $y_vss 0 [expr {$x_tie + 0.2}] $::lavref::macro::power_width

    # supplies to the left edge, EN in from it
    set y_vdd [lindex [dict get $tracks VDD] 0]
    lavref::macro::horizontal VDD $y_vdd 0 [dict get $spines VDD] $::lavref::macro::power_width
    lassign [lavref::macro::at lavref_en EN] layer x_en y_en
    lavref::macro::rise_to metal3 $layer $x_en $y_en
    lavref::macro::horizontal EN $y_en 0 $x_en 0.4

    lavref::macro::check_spacing

    # pins in the schematic's port order
    lavref::macro::pin VDD  metal3 0.5 $y_vdd inout power
    lavref::macro::pin VSS  metal3 0.5 $y_vss inout ground
    lavref::macro::pin EN   metal3 0.5 $y_en input signal
    lavref::macro::pin VREF metal3 [expr {$right - 0.3}] $y_vref output signal

    # The LEF takes its size from FIXED_BBOX, which is in lambda (0.01 um in
    # the kit's technology file), not in the internal units of box values.
    property FIXED_BBOX [join [lmap value $outline {expr {round($value * 100)}}]]
}

# A port label on metal with its LEF class and use. Magic's own command is
# named in full, because ::port is not the one that Magic serves.
proc lavref::macro::pin {name layer x y class use} {
    select clear
    lavref::pin $name $layer $x $y
    magic::port class $class
    magic::port use $use
}

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

proc lavref::macro::main {} {
    variable blocks
    global build_folder

    foreach cell $blocks {
        if {![file isfile [file join $build_folder $cell $cell.mag]]} {
            error "$cell is not built; run layout/lavref_core.tcl and layout/lavref_support.tcl first"
        }
        addpath [file join $build_folder $cell]
    }
    set folder [file join $build_folder lavref]
    file delete -force $folder
    file mkdir $folder
    cd $folder

    set lavref::prefix lavref_
    set lavref::top lavref
    load lavref -quiet
    select clear
    lavref::draw_lavref
    lavref::finish lavref [file join $build_folder lavref.gds]

    # abstract for placement: pins on their metal, the rest obstruction
    lef write [file join $build_folder lavref.lef] -hide
}

if {[catch {lavref::macro::main} message]} {
    puts stderr "lavref.tcl: $message"
    exit 1
}
exit 0
