# ------------------------------------------------------------------------------
# dip.tcl   VREF recovery time after supply dips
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
}

# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

# recovery of one record, from VDD back above 90% of its level to the last
# exit of VREF from the band around its value before the dip
proc dip::recovery {path} {
    variable vdd_least
    variable leave_level
    variable return_level
    variable settle_least
    variable settle_limit
    variable before
    variable after_least
    variable band

    set record [wake::read_record $path {time v(vdd) v(vref)}]
    set times  [dict get $record time]
    set vdds   [dict get $record vdd]
    set vrefs  [dict get $record vref]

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
    return [expr {($exit - $back) * 1e6}]
}

# the worse of the records
proc dip::measure {paths} {
    set worst ""
    foreach path $paths {
        set recovery [recovery $path]
        if {$worst eq "" || $recovery > $worst} {
            set worst $recovery
        }
    }
    if {$worst eq ""} {
        error "no record given"
    }
    return [dict create recover_us $worst]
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
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {dip::main $argv} message]} {
        puts stderr "dip.tcl: [string map {\n { }} $message]"
        exit 1
    }
}
