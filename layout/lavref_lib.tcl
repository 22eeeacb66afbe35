# ------------------------------------------------------------------------------
# lavref_lib.tcl   device cells, placement and straight wires in Magic
# ------------------------------------------------------------------------------
# Sourced by the cell scripts inside Magic started with the kit's rc file,
# from the folder where the cells are saved. Coordinates are in um. A device cell is drawn once by the kit's generator
# and placed as instances, and lavref::place returns the pin boxes of the
# placed instance, so the cell scripts route to geometry that Magic drew.

namespace eval lavref {
    variable pins   [dict create]
    variable count  0
    variable prefix ""
    variable top    ""
}

# ------------------------------------------------------------------------------
# Device cells
# ------------------------------------------------------------------------------

# Draw one kit device into a cell of its own and return the cell's name.
# type is the model name without its prefix (nfet_01v8, nfet_01v8_lvt,
# pfet_01v8). options override the generator's defaults (topc, botc, guard).
# The cell's name starts with lavref::prefix, so that two drawn blocks never
# define one device cell twice. Magic's edit cell is then lavref::top again.
proc lavref::device {type w l {options {}}} {
    variable pins
    variable prefix
    variable top

    set name [string map {. p} "${prefix}${type}_w${w}_l${l}"]
    foreach key [lsort [dict keys $options]] {
        append name _ $key [dict get $options $key]
    }
    if {[dict exists $pins $name]} {
        return $name
    }

    set base [sky130::sky130_fd_pr__${type}_defaults]
    set parameters [dict merge $base {guard 0} [dict create w $w l $l nf 1] $options]
    load $name -quiet
    box values 0 0 0 0
    sky130::sky130_fd_pr__${type}_draw $parameters
    save $name
    dict set pins $name [pin_boxes $name.mag $l]
    if {$top ne ""} {
        load $top -quiet
    }
    return $name
}

# Rectangles and labels of a saved .mag file in um, as a dict of rects
# ({layer x1 y1 x2 y2} each) and labels ({name layer x y} each, at the
# label's centre).
proc lavref::read_mag {path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set unit 0.01
    set layer ""
    set rects {}
    set labels {}
    foreach line $lines {
        if {[regexp {^magscale (\d+) (\d+)} $line -> numerator denominator]} {
            set unit [expr {0.01 * $numerator / $denominator}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            lappend rects [list $layer [expr {$x1 * $unit}] [expr {$y1 * $unit}] \
                [expr {$x2 * $unit}] [expr {$y2 * $unit}]]
        } elseif {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line -> label_layer x1 y1 x2 y2 name]
                  || [regexp {^flabel (\S+) \S+ (-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $line -> label_layer x1 y1 x2 y2 name]} {
            lappend labels [list $name $label_layer \
                [expr {($x1 + $x2) / 2.0 * $unit}] [expr {($y1 + $y2) / 2.0 * $unit}]]
        }
    }
    return [dict create rects $rects labels $labels]
}

# metal1 shapes of a saved device cell, merged, sorted into pins
proc lavref::pin_boxes {path l} {
    set boxes {}
    set extent {}
    foreach rect [dict get [read_mag $path] rects] {
        set layer [lindex $rect 0]
        set rect [lrange $rect 1 end]
        if {$layer eq "metal1"} {
            lappend boxes $rect
        }
        if {$layer ne "checkpaint"} {
            set extent [union $extent $rect]
        }
    }

    # touching rectangles belong to one shape
    set shapes {}
    foreach rect $boxes {
        set merged $rect
        set rest {}
        foreach shape $shapes {
            if {[touch $shape $merged]} {
                set merged [union $shape $merged]
            } else {
                lappend rest $shape
            }
        }
        set shapes [lappend rest $merged]
    }
    # a second pass joins shapes that met only through a later rectangle
    set changed 1
    while {$changed} {
        set changed 0
        set result {}
        foreach shape $shapes {
            set joined 0
            for {set index 0} {$index < [llength $result]} {incr index} {
                if {[touch [lindex $result $index] $shape]} {
                    lset result $index [union [lindex $result $index] $shape]
                    set joined 1
                    set changed 1
                    break
                }
            }
            if {!$joined} {
                lappend result $shape
            }
        }
        set shapes $result
    }

    # The gate spans |x| < l/2, so the diffusion stripes lie outside it and
    # the poly pads above or below it. A shape around the origin is a ring.
    set result [dict create extent $extent]
    foreach shape $shapes {
        lassign $shape x1 y1 x2 y2
        set xc [expr {($x1 + $x2) / 2.0}]
        set yc [expr {($y1 + $y2) / 2.0}]
        if {$x1 < 0 && $x2 > 0 && $y1 < 0 && $y2 > 0} {
            set key ring
        } elseif {$xc < -$l / 2.0} {
            set key s
        } elseif {$xc > $l / 2.0} {
            set key d
        } elseif {$yc > 0} {
            set key gt
        } else {
            set key gb
        }
        dict set result $key $shape
    }
    return $result
}

proc lavref::union {a b} {
    if {$a eq ""} {
        return $b
    }
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [list [expr {min($ax1, $bx1)}] [expr {min($ay1, $by1)}] \
        [expr {max($ax2, $bx2)}] [expr {max($ay2, $by2)}]]
}

proc lavref::touch {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2}]
}

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

# orientation as Magic's getcell takes it: 0 90 180 270 h v
proc lavref::transform {orientation x y} {
    switch -- $orientation {
        0   {return [list $x $y]}
        90  {return [list $y [expr {-$x}]]}
        180 {return [list [expr {-$x}] [expr {-$y}]]}
        270 {return [list [expr {-$y}] $x]}
        h   {return [list [expr {-$x}] $y]}
        v   {return [list $x [expr {-$y}]]}
        default {error "unknown orientation $orientation"}
    }
}

proc lavref::transform_box {orientation rect} {
    lassign $rect x1 y1 x2 y2
    lassign [transform $orientation $x1 $y1] ax ay
    lassign [transform $orientation $x2 $y2] bx by
    return [list [expr {min($ax, $bx)}] [expr {min($ay, $by)}] \
        [expr {max($ax, $bx)}] [expr {max($ay, $by)}]]
}

# Place a device cell with the lower left of its extent at (x, y). Returns a
# dict of the pin boxes in the parent (s, d, gt, gb where drawn) and its
# extent. A guard ring is drawn in local interconnect only, so it has no pin.
proc lavref::place {cell x y {orientation 0}} {
    variable pins
    variable count

    set boxes [dict get $pins $cell]
    lassign [transform_box $orientation [dict get $boxes extent]] ex1 ey1
    set dx [expr {$x - $ex1}]
    set dy [expr {$y - $ey1}]

    # Magic aligns the instance's bounding box, which is the extent above
    box values 0 0 0 0
    box ${x}um ${y}um ${x}um ${y}um
    if {$orientation eq "0"} {
        getcell $cell
    } else {
        getcell $cell $orientation
    }
    incr count

    set result [dict create]
    dict for {key rect} $boxes {
        lassign [transform_box $orientation $rect] x1 y1 x2 y2
        dict set result $key [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] \
            [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
    }
    return $result
}

# centre of a pin box
proc lavref::centre {rect} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

proc lavref::x {rect} {
    return [lindex [centre $rect] 0]
}

proc lavref::y {rect} {
    return [lindex [centre $rect] 1]
}

# Place a device cell turned by orientation with the centre of its extent
# at x. With anchor centre the extent is centred on y, with anchor bottom
# its lower edge lies on y.
proc lavref::put {cell x y {orientation 0} {anchor centre}} {
    variable pins

    lassign [transform_box $orientation [dict get $pins $cell extent]] x1 y1 x2 y2
    set left [expr {$x - ($x2 - $x1) / 2.0}]
    switch -- $anchor {
        centre  {set bottom [expr {$y - ($y2 - $y1) / 2.0}]}
        bottom  {set bottom $y}
        default {error "unknown anchor $anchor"}
    }
    return [place $cell $left $bottom $orientation]
}

# Place a device cell turned by orientation with the centre of its extent
# at x and the centre line of its source stripe at y.
proc lavref::align {cell x y {orientation 0}} {
    variable pins

    set boxes  [dict get $pins $cell]
    set extent [transform_box $orientation [dict get $boxes extent]]
    set stripe [transform_box $orientation [dict get $boxes s]]
    lassign $extent x1 y1 x2 y2
    set dx [expr {$x - ($x1 + $x2) / 2.0}]
    set dy [expr {$y - [y $stripe]}]
    return [place $cell [expr {$x1 + $dx}] [expr {$y1 + $dy}] $orientation]
}

# ------------------------------------------------------------------------------
# Wires, vias, taps and labels
# ------------------------------------------------------------------------------

proc lavref::paint_box {layer x1 y1 x2 y2} {
    box values 0 0 0 0
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# horizontal and vertical wires on their centre lines
proc lavref::hwire {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    paint_box $layer [expr {min($x1, $x2)}] [expr {$y - $half}] \
        [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc lavref::vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    paint_box $layer [expr {$x - $half}] [expr {min($y1, $y2)}] \
        [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# Contact squares at their smallest legal size, centred on (x, y). Magic
# cuts them and paints the metal on both sides. The metals are widened in x
# for the larger end enclosure of via1 and via2 and for the minimum area of
# metal1 and metal2 pads, and metal4 is square around via3 for its 0.065 um
# enclosure on every side.
proc lavref::via {kind x y} {
    lassign [dict get {
        mcon {0.23 {metal1 0.29 0.29}}
        via1 {0.26 {metal1 0.32 0.26 metal2 0.32 0.26}}
        via2 {0.28 {metal2 0.40 0.30 metal3 0.40 0.40}}
        via3 {0.32 {metal3 0.38 0.32 metal4 0.40 0.40}}
    } $kind] size metals
    set half [expr {$size / 2.0}]
    paint_box $kind [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
    foreach {layer width height} $metals {
        set hx [expr {$width / 2.0}]
        set hy [expr {$height / 2.0}]
        paint_box $layer [expr {$x - $hx}] [expr {$y - $hy}] \
            [expr {$x + $hx}] [expr {$y + $hy}]
    }
}

# stack of vias from metal1 up to the named metal
proc lavref::stack {top x y} {
    set kinds [dict get {metal2 {via1} metal3 {via1 via2} metal4 {via1 via2 via3}} $top]
    foreach kind $kinds {
        via $kind $x $y
    }
}

# Substrate tap strip from x1 to x2 centred on y, with local interconnect
# and metal1 over it. The tap is 0.5 um tall, so its contacts keep the
# 0.12 um diffusion surround in the strip's direction of travel.
proc lavref::tap {kind y x1 x2} {
    lassign [dict get {p {psd psc} n {nsd nsc}} $kind] diffusion contact
    set left  [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    paint_box $diffusion $left [expr {$y - 0.25}] $right [expr {$y + 0.25}]
    paint_box $contact [expr {$left + 0.12}] [expr {$y - 0.085}] \
        [expr {$right - 0.12}] [expr {$y + 0.085}]
    paint_box locali [expr {$left + 0.04}] [expr {$y - 0.17}] \
        [expr {$right - 0.04}] [expr {$y + 0.17}]
    paint_box mcon [expr {$left + 0.12}] [expr {$y - 0.085}] \
        [expr {$right - 0.12}] [expr {$y + 0.085}]
    paint_box metal1 [expr {$left + 0.06}] [expr {$y - 0.16}] \
        [expr {$right - 0.06}] [expr {$y + 0.16}]
}

# ------------------------------------------------------------------------------
# Device wiring
# ------------------------------------------------------------------------------

# metal1 run from a box along its own width to y
proc lavref::run {rect y} {
    lassign $rect x1 y1 x2 y2
    paint_box metal1 $x1 [expr {min($y1, $y)}] $x2 [expr {max($y2, $y)}]
}

# stripe run on to a tap at y, at most 0.6 um wide
proc lavref::strap {stripe y} {
    lassign $stripe x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2.0}]
    set half [expr {min(0.3, ($x2 - $x1) / 2.0)}]
    if {$y > $y2} {
        paint_box metal1 [expr {$xc - $half}] $y1 [expr {$xc + $half}] $y
    } else {
        paint_box metal1 [expr {$xc - $half}] $y [expr {$xc + $half}] $y2
    }
}

# metal1 plate over every pin of the dummies, run on to the tap at y.
# Returns the plate without the run.
proc lavref::dummy {devices y} {
    set plate {}
    foreach device $devices {
        foreach key {s d gt gb} {
            if {[dict exists $device $key]} {
                set plate [union $plate [dict get $device $key]]
            }
        }
    }
    run $plate $y
    return $plate
}

# Join a diffusion stripe to the gate pad next to it with one metal1 box
# over their inner corner, which closes the 0.05 um notch between them.
# The box spans the first box in x and the second in y, and reaches 0.3 um
# into the other in each, so the stripe goes first when the pad lies past
# its end in y and second when the pad lies beside it in x.
proc lavref::tie {first second} {
    lassign $first  ax1 ay1 ax2 ay2
    lassign $second bx1 by1 bx2 by2
    if {$ax1 > $bx2} {
        set x1 [expr {$bx2 - 0.3}]
        set x2 $ax2
    } else {
        set x1 $ax1
        set x2 [expr {$bx1 + 0.3}]
    }
    if {$by1 > $ay2} {
        set y1 [expr {$ay2 - 0.3}]
        set y2 $by2
    } else {
        set y1 $by1
        set y2 [expr {$ay1 + 0.3}]
    }
    paint_box metal1 $x1 $y1 $x2 $y2
}

# metal2 track through via1 at each pin, out to the extra x positions
proc lavref::track {y pins {extra {}}} {
    set xs $extra
    foreach pin $pins {
        set x [x $pin]
        lappend xs $x
        via via1 $x $y
    }
    set xs [lsort -real $xs]
    hwire metal2 $y [lindex $xs 0] [lindex $xs end] 0.3
}

# Series link between two end stripes of turned long devices. The bar
# keeps 0.12 um outside the inner edge of the stripes, because the gate
# pads stop only 0.05 um short of them.
proc lavref::link {first second side} {
    set x1 [expr {min([x $first], [x $second]) - 0.3}]
    set x2 [expr {max([x $first], [x $second]) + 0.3}]
    if {$side eq "top"} {
        set y1 [expr {[lindex $first 1] + 0.12}]
        paint_box metal1 $x1 $y1 $x2 [expr {$y1 + 0.3}]
    } else {
        set y2 [expr {[lindex $first 3] - 0.12}]
        paint_box metal1 $x1 [expr {$y2 - 0.3}] $x2 $y2
    }
}

# One pfet mirror unit, three turned devices in series from the VDD end at
# side (top or bottom) to the output at the other end. xs holds the
# columns of the first, second and third device, and the first source
# runs on to the tap at tap_y. Returns the three placed devices.
proc lavref::mirror_unit {cell xs y side tap_y} {
    set other [expr {$side eq "top" ? "bottom" : "top"}]
    set outer [expr {$side eq "top" ? 90 : 270}]
    set inner [expr {$side eq "top" ? 270 : 90}]
    set devices {}
    foreach x $xs orientation [list $outer $inner $outer] {
        lappend devices [put $cell $x $y $orientation]
    }
    lassign $devices first second third
    link [dict get $first d] [dict get $second s] $other
    link [dict get $second d] [dict get $third s] $side
    strap [dict get $first s] $tap_y
    return $devices
}

# Port label on metal at (x, y), in the order the ports are made
proc lavref::pin {name layer x y} {
    box values 0 0 0 0
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

# Save the edit cell and write its GDS.
proc lavref::finish {cell gds} {
    select top cell
    save $cell
    gds write $gds
}

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

# Draw each cell from layout/CELL.tcl into build_folder and return 1 if any
# failed. Each cell's device cells and .mag files go into a folder of its
# own, deleted first, because a stale .mag would be read in under the new
# drawing. The edit cell's .mag stays there for the cells that place it.
proc lavref::build {cells source_folder build_folder} {
    variable prefix
    variable top

    set status 0
    foreach cell $cells {
        file delete -force [file join $build_folder $cell]
        file mkdir [file join $build_folder $cell]
        cd [file join $build_folder $cell]
        set prefix ${cell}_
        set top $cell
        if {[catch {
            load $cell -quiet
            select clear
            uplevel #0 [list source [file join $source_folder $cell.tcl]]
            uplevel #0 lavref::draw_$cell
            lavref::finish $cell [file join $build_folder $cell.gds]
        } message]} {
            puts stderr "$cell: $message"
            set status 1
        }
    }
    return $status
}
