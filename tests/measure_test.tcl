# ------------------------------------------------------------------------------
# measure_test.tcl   tests of the measurements written in the benches
# ------------------------------------------------------------------------------

set root   [file dirname [file dirname [file normalize [info script]]]]
set cases  [file join $root tests cases]
set misses [file join $root tests misses]

if {[auto_execok ngspice] eq ""} {
    puts stderr "measure_test.tcl: ngspice is not on PATH"
    exit 2
}

# figures printed by one case deck
proc figures {deck} {
    set work [file tempfile path]
    close $work
    file delete $path
    file mkdir $path
    set channel [open [file join $path .spiceinit] w]
    puts $channel "set num_threads=1"
    close $channel
    set code [catch {exec sh -c "cd '$path' && ngspice -b '[file join $::cases $deck]' 2>&1"} output]
    file delete -force $path
    set values {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value]} {
            dict set values $name $value
        }
    }
    return $values
}

proc near {what values name expected tolerance} {
    if {![dict exists $values $name]} {
        error "$what: no $name printed"
    }
    set value [dict get $values $name]
    if {abs($value - $expected) > $tolerance} {
        error [format "%s: %s is %.6g, expected %.6g within %.3g" $what $name $value $expected $tolerance]
    }
}

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------
# Each case is a deck in tests/cases of the same name, with the figures it
# must print (name, expected value, tolerance) or, for a case whose input is
# missing, the one figure it must not print.

set expected {
    tian_one_pole     {{pm_deg 90.06 0.3} {ugf_hz 1.0e6 1.0e4}}
    tian_two_pole     {{pm_deg 51.90 0.3} {ugf_hz 786.2e3 7.9e3}}
    ppm_rising        {{ppm 199.68 0.2}}
    ppm_falling       {{ppm 200.32 0.2}}
    ppm_bow           {{ppm 34.967 0.05}}
    dvref_rising      {{dvref_mv 3.6 0.01}}
    dvref_falling     {{dvref_mv 7.2 0.01}}
    figures_known     {{idd_na 150 0.5} {vref_mv 500 0.1} {ia_peak_ratio 2.0 0.01}
                       {ikick_na 0.05 0.001}}
    figures_edge_spike {{ia_peak_ratio 2.0 0.01}}
    ramp_error_known  {{err10u_pct 0.5 0.001} {err10m_pct 2.0 0.001}}
    db1k_lowpass      {{db_1k 40.00 0.05}}
    db1k_gain         {{db_1k -20.00 0.05}}
}

set absent {
    tian_no_crossing  pm_deg
    ppm_no_vref       ppm
    figures_no_edge   ia_peak_ratio
}

proc check {name} {
    set values [figures $name.sp]
    if {[dict exists $::expected $name]} {
        foreach figure [dict get $::expected $name] {
            near $name $values {*}$figure
        }
    }
    if {[dict exists $::absent $name]} {
        set figure [dict get $::absent $name]
        if {[dict exists $values $figure]} {
            error "$name: $figure printed as [dict get $values $figure]"
        }
    }
}

# ------------------------------------------------------------------------------
# Runner
# ------------------------------------------------------------------------------

set expected_misses {}
if {[file exists $misses]} {
    set channel [open $misses r]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line ne "" && ![string match #* $line]} {
            lappend expected_misses [lindex $line 0]
        }
    }
    close $channel
}

set passed 0
set failed 0
set status 0
set names [lsort [concat [dict keys $expected] [dict keys $absent]]]
foreach name $names {
    if {[catch {check $name} message]} {
        incr failed
        if {[lsearch -exact $expected_misses $name] >= 0} {
            puts "miss $name"
        } else {
            puts "FAIL $name: $message"
            set status 1
        }
    } else {
        incr passed
        puts "pass $name"
    }
}
puts "$passed passed, $failed failed"
exit $status
