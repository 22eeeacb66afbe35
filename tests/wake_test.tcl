# ------------------------------------------------------------------------------
# wake_test.tcl   tests of the wake-up measurement
# ------------------------------------------------------------------------------

set root   [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches wake.tcl]
set cases  [file join $root tests cases]
set misses [file join $root tests misses]

source $script

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc case_file {name} {
    return [file join $::cases $name]
}

proc near {what value expected tolerance} {
    if {abs($value - $expected) > $tolerance} {
        error [format "%s is %.6g, expected %.6g within %.3g" $what $value $expected $tolerance]
    }
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# run wake.tcl as the sign-off tool does, giving {status stdout stderr}
proc run_script {arguments} {
    close [file tempfile out_path]
    close [file tempfile err_path]
    set status 0
    if {[catch {exec [info nameofexecutable] $::script {*}$arguments >$out_path 2>$err_path} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            file delete $out_path $err_path
            error "cannot run wake.tcl: $message"
        }
        set status [lindex $code 2]
    }
    set result [list $status [slurp $out_path] [slurp $err_path]]
    file delete $out_path $err_path
    return $result
}

# figures printed as name = number, which must be the only output
proc printed_figures {stdout} {
    set figures {}
    foreach line [split [string trim $stdout] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "script prints a line that is not a figure: '$line'"
        }
        dict set figures $name $value
    }
    if {[lsort [dict keys $figures]] ne {vref_v wake_us}} {
        error "script prints [list [dict keys $figures]] instead of vref_v and wake_us"
    }
    return $figures
}

# measure through the procs and through the script, which must agree
proc measure_both {arguments} {
    set figures [wake::measure [lindex $arguments end]]

    lassign [run_script $arguments] status stdout stderr
    if {$status != 0} {
        error "script exits $status: [string trim $stderr]"
    }
    if {[string trim $stderr] ne ""} {
        error "script writes to stderr: [string trim $stderr]"
    }
    set printed [printed_figures $stdout]
    near "printed vref_v"  [dict get $printed vref_v]  [dict get $figures vref_v]  1e-6
    near "printed wake_us" [dict get $printed wake_us] [dict get $figures wake_us] 1e-3

    return $figures
}

# both routes must fail with a reason matching pattern and print no figure
proc refuse {path pattern} {
    if {![catch {wake::measure $path} message]} {
        error "measure gives [list $message] instead of failing"
    }
    if {![string match -nocase $pattern $message]} {
        error "measure fails for another reason: $message"
    }

    lassign [run_script [list $path]] status stdout stderr
    if {$status == 0} {
        error "script exits 0"
    }
    if {[string trim $stdout] ne ""} {
        error "script prints on failure: [string trim $stdout]"
    }
    set reason [string trim $stderr]
    if {$reason eq "" || [llength [split $reason \n]] != 1} {
        error "script does not give a one-line reason: '$reason'"
    }
    if {![string match -nocase $pattern $reason]} {
        error "script fails for another reason: $reason"
    }
}

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

set case_list {}
proc case {name body} {
    lappend ::case_list $name $body
}

# EN crosses 0.9 V 5 ns into its 10 ns edge, while VREF starts with the edge.
case rise {
    set figures [measure_both [list [case_file wake_rise.dat]]]
    set expected [expr {40.0 * log(100.0) - 0.005}]
    near wake_us [dict get $figures wake_us] $expected [expr {0.01 * $expected}]
    near vref_v  [dict get $figures vref_v]  0.5 1e-4

    set record [wake::read_record [case_file wake_rise.dat]]
    set start  [wake::crossing [dict get $record time] [dict get $record en] 0.9]
    near "EN crossing" $start 100.005e-6 1e-12
}

# VREF peaks at 0.55 V 20 us after EN and decays with 100 us back to 0.5 V.
case overshoot {
    set figures [measure_both [list [case_file wake_overshoot.dat]]]
    set expected [expr {20.0 + 100.0 * log(10.0) - 0.005}]
    near wake_us [dict get $figures wake_us] $expected [expr {0.01 * $expected}]
    near vref_v  [dict get $figures vref_v]  0.5 1e-4

    # the first entry into the band must be far ahead of the last exit
    set record [wake::read_record [case_file wake_overshoot.dat]]
    set entry  [wake::crossing [dict get $record time] [dict get $record vref] 0.495]
    if {($entry - 100.005e-6) * 1e6 > $expected - 100.0} {
        error [format "first entry at %.1f us is too close to the last exit" [expr {$entry * 1e6}]]
    }
}

# EN ramps to 1.62 V over 100 us, so a fixed 0.9 V threshold would start
# 5.6 us late and a start at t = 0 would read 350 us long.
case ven_low {
    set figures [measure_both [list [case_file wake_ven_low.dat]]]
    set expected [expr {40.0 * log(100.0)}]
    near wake_us [dict get $figures wake_us] $expected [expr {0.01 * $expected}]
    near vref_v  [dict get $figures vref_v]  0.5 1e-4

    set record [wake::read_record [case_file wake_ven_low.dat]]
    set ens    [dict get $record en]
    near ven [tcl::mathfunc::max {*}$ens] 1.62 1e-9
    near "EN crossing" [wake::crossing [dict get $record time] $ens 0.81] 350e-6 1e-9
}

case signoff_dir {
    close [file tempfile folder]
    file delete $folder
    file mkdir $folder
    file copy -force [case_file wake_rise.dat] [file join $folder wake.dat]
    set ::env(SIGNOFF_DIR) $folder
    try {
        lassign [run_script {}] status stdout stderr
    } finally {
        unset ::env(SIGNOFF_DIR)
        file delete -force $folder
    }
    if {$status != 0} {
        error "script exits $status: [string trim $stderr]"
    }
    set expected [expr {40.0 * log(100.0) - 0.005}]
    near wake_us [dict get [printed_figures $stdout] wake_us] $expected [expr {0.01 * $expected}]
}

case inside_band {
    set times  {0.0 1e-6 2e-6 3e-6 4e-6}
    set values {0.0 0.499 0.501 0.5 0.5}
    near "last exit" [wake::last_exit $times $values 0.5e-6 0.5 0.005] 0.5e-6 0.0
    near "last exit" [wake::last_exit $times {0.0 0.1 0.5 0.5 0.5} 0.5e-6 0.5 0.005] 1.9875e-6 1e-12
}

case mean {
    near "mean from 0"   [wake::mean {0.0 1.0 3.0} {0.0 2.0 2.0} 0.0] [expr {5.0 / 3.0}] 1e-12
    near "mean from 0.5" [wake::mean {0.0 1.0 3.0} {0.0 2.0 2.0} 0.5] [expr {4.75 / 2.5}] 1e-12
}

case drift      { refuse [case_file wake_drift.dat]      "*drifts*" }
case no_edge    { refuse [case_file wake_no_edge.dat]    "*EN never goes high*" }
case en_high    { refuse [case_file wake_en_high.dat]    "*missing EN edge*" }
case garbled    { refuse [case_file wake_garbled.dat]    "*garbled line 151*" }
case truncated  { refuse [case_file wake_truncated.dat]  "*garbled line*" }
case missing    { refuse [case_file wake_absent.dat]     "*no such file*" }
case empty      { refuse [case_file wake_empty.dat]      "*empty file*" }
case header     { refuse [case_file wake_header.dat]     "*lacks the column v(vref)*" }
case time_order { refuse [case_file wake_time_order.dat] "*time does not increase*" }
case short      { refuse [case_file wake_short.dat]      "*record ends*" }
case dead       { refuse [case_file wake_dead.dat]       "*not positive*" }

# ------------------------------------------------------------------------------
# Runner
# ------------------------------------------------------------------------------

set expected_misses {}
if {[file exists $misses]} {
    foreach line [split [slurp $misses] \n] {
        set line [string trim $line]
        if {$line ne "" && ![string match #* $line]} {
            lappend expected_misses [lindex [regexp -inline {^\S+} $line] 0]
        }
    }
}

set passed     0
set failed     0
set unexpected 0
foreach {name body} $case_list {
    if {[catch {apply [list {} $body]} reason]} {
        incr failed
        if {$name in $expected_misses} {
            puts "miss $name"
        } else {
            incr unexpected
            puts "FAIL $name: [string map {\n { }} $reason]"
        }
    } else {
        incr passed
        puts "pass $name"
    }
}
puts "$passed passed, $failed failed"
exit [expr {$unexpected > 0}]
