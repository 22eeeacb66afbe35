# ------------------------------------------------------------------------------
# dip.tcl   VREF recovery and kick hold after supply dips
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] wake.tcl]

namespace eval dip {
    variable records      {dip1.dat dip2.dat}
    variable vdd_least    1.0
    variable leave_level  0.99
    variable return_level 0.9
    variable settle_least 200e-6
    variable settle_limit 0.5e-3
    variable before       100e-6
    variable after_least  1e-3
    variable band         0.01
    variable kick_column  v(xdut.xst.kick)
    variable kick_level   0.5
}

# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

# Recovery of one record, from VDD back above 90% of its level to the last
# exit of VREF from the band around its value before the dip, and the time
# the kick stays on after that return. The kick is on while KICK is above
# half the supply level, and it must be off at the end of the record.
proc dip::recovery {path} {
    variable vdd_least
    variable leave_level
    variable return_level
    variable settle_least
    variable settle_limit
    variable before
    variable after_least
    variable band
    variable kick_column
    variable kick_level

    set record [wake::read_record $path [list time v(vdd) v(vref) $kick_column]]
    set times  [dict get $record time]
    set vdds   [dict get $record vdd]
    set vrefs  [dict get $record vref]
    set kicks  [dict get $record [regsub {^v\((.*)\)$} $kick_column {\1}]]

    # supply level and the dip's edges
    set level [lindex $vdds 0]
    if {$level < $vdd_least} {
        error [format "VDD starts at %.3f V, under %.3f V" $level $vdd_least]
    }
    set threshold [expr {$return_level * $level}]
    set fall [wake::crossing $times $vdds $threshold "" fall]
    if {$fall eq ""} {
        error [format "VDD never dips under %.3f V" $threshold]
    }
    set back [wake::crossing $times $vdds $threshold $fall rise]
    if {$back eq ""} {
        error [format "VDD never returns above %.3f V" $threshold]
    }
    if {[lindex $times end] - $back < $after_least} {
        error [format "record ends %.3f ms after VDD returns, under %.3f ms" \
            [expr {([lindex $times end] - $back) * 1e3}] [expr {$after_least * 1e3}]]
    }

    # VREF before the dip
    # The window ends where VDD leaves 99% of its level, because VREF follows
    # the falling edge by coupling before VDD reaches 90%.
    set leave [wake::crossing $times $vdds [expr {$leave_level * $level}] "" fall]
    if {$leave - [lindex $times 0] < $settle_least} {
        error [format "VDD dips %.0f us into the record, under %.0f us" \
            [expr {($leave - [lindex $times 0]) * 1e6}] [expr {$settle_least * 1e6}]]
    }
    set drift [wake::span $times $vrefs [expr {$leave - $settle_least}] $leave]
    if {$drift > $settle_limit} {
        error [format "VREF moves by %.3f mV over the %.0f us before the dip, so it is not settled" \
            [expr {$drift * 1e3}] [expr {$settle_least * 1e6}]]
    }
    set settled [wake::mean $times $vrefs [expr {$leave - $before}] $leave]
    if {$settled <= 0} {
        error [format "VREF %.6f V before the dip is not positive" $settled]
    }

    # recovery
    set exit [wake::last_exit $times $vrefs $back $settled [expr {$band * $settled}]]

    # kick hold, from the return to the last fall of KICK
    set on_level [expr {$kick_level * $level}]
    if {[lindex $kicks end] > $on_level} {
        error [format "KICK is still on at the end of the record (%.3f V)" [lindex $kicks end]]
    }
    set off $back
    set first [expr {max(1, [lsearch -sorted -real -bisect $times $back] + 1)}]
    for {set index $first} {$index < [llength $times]} {incr index} {
        set previous [lindex $kicks $index-1]
        set value    [lindex $kicks $index]
        if {$previous > $on_level && $value <= $on_level} {
            set off [wake::interpolate $previous [lindex $times $index-1] \
                $value [lindex $times $index] $on_level]
        }
    }
    return [list [expr {($exit - $back) * 1e6}] [expr {max(0.0, $off - $back) * 1e6}]]
}

# the worse of the records, each figure on its own
proc dip::measure {paths} {
    set worst ""
    set longest ""
    foreach path $paths {
        lassign [recovery $path] recovery kick
        if {$worst eq "" || $recovery > $worst} {
            set worst $recovery
        }
        if {$longest eq "" || $kick > $longest} {
            set longest $kick
        }
    }
    if {$worst eq ""} {
        error "no record given"
    }
    return [dict create recover_us $worst kick_us $longest]
}

proc dip::main {arguments} {
    global env
    variable records

    if {[llength $arguments] == 0} {
        if {![info exists env(SIGNOFF_DIR)]} {
            error "no file given and SIGNOFF_DIR is not set"
        }
        foreach name $records {
            lappend arguments [file join $env(SIGNOFF_DIR) $name]
        }
    }

    set figures [measure $arguments]
    puts [format "recover_us = %.3f" [dict get $figures recover_us]]
    puts [format "kick_us = %.3f" [dict get $figures kick_us]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {dip::main $argv} message]} {
        puts stderr "dip.tcl: [string map {\n { }} $message]"
        exit 1
    }
}
