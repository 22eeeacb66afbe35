# ------------------------------------------------------------------------------
# tian_test.tcl   tests of the loop-gain measurement
# ------------------------------------------------------------------------------

set root   [file dirname [file dirname [file normalize [info script]]]]
set cases  [file join $root tests cases]
set misses [file join $root tests misses]

if {[auto_execok ngspice] eq ""} {
    puts stderr "tian_test.tcl: ngspice is not on PATH"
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

proc case_one_pole {} {
    set values [figures tian_one_pole.sp]
    near "one pole" $values pm_deg 90.06 0.3
    near "one pole" $values ugf_hz 1.0e6 1.0e4
}

proc case_two_pole {} {
    set values [figures tian_two_pole.sp]
    near "two poles" $values pm_deg 51.90 0.3
    near "two poles" $values ugf_hz 786.2e3 7.9e3
}

proc case_no_crossing {} {
    set values [figures tian_no_crossing.sp]
    if {[dict exists $values pm_deg]} {
        error "no crossing: pm_deg printed as [dict get $values pm_deg]"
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
foreach name {one_pole two_pole no_crossing} {
    if {[catch {case_$name} message]} {
        incr failed
        if {[lsearch -exact $expected_misses tian_$name] >= 0} {
            puts "miss tian_$name"
        } else {
            puts "FAIL tian_$name: $message"
            set status 1
        }
    } else {
        incr passed
        puts "pass tian_$name"
    }
}
puts "$passed passed, $failed failed"
exit $status
