# ------------------------------------------------------------------------------
# harness.tcl   shared helpers and runner of the measurement tests
# ------------------------------------------------------------------------------
# The test sets ::script to the measurement it runs before it sources this.

set root   [file dirname [file dirname [file normalize [info script]]]]
set cases  [file join $root tests cases]
set misses [file join $root tests misses]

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

# run the script as the sign-off tool does, giving {status stdout stderr}
proc run_script {arguments} {
    close [file tempfile out_path]
    close [file tempfile err_path]
    set status 0
    if {[catch {exec [info nameofexecutable] $::script {*}$arguments >$out_path 2>$err_path} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            file delete $out_path $err_path
            error "cannot run [file tail $::script]: $message"
        }
        set status [lindex $code 2]
    }
    set result [list $status [slurp $out_path] [slurp $err_path]]
    file delete $out_path $err_path
    return $result
}

# Run the script with no arguments on records copied into a folder named by
# SIGNOFF_DIR, as the sign-off tool runs it. files is a list of case and
# target names. Returns the script's output, which must come with exit 0.
proc run_in_signoff_dir {files} {
    close [file tempfile folder]
    file delete $folder
    file mkdir $folder
    foreach {case target} $files {
        file copy -force [case_file $case] [file join $folder $target]
    }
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
    return $stdout
}

# The call and the script must both fail with a reason matching pattern,
# and the script must print no figure.
proc refuse {call arguments pattern} {
    if {![catch {uplevel #0 $call} message]} {
        error "measure gives [list $message] instead of failing"
    }
    if {![string match -nocase $pattern $message]} {
        error "measure fails for another reason: $message"
    }

    lassign [run_script $arguments] status stdout stderr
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
# Cases and runner
# ------------------------------------------------------------------------------

set case_list {}
proc case {name body} {
    lappend ::case_list $name $body
}

# Run every case. A failing case listed in tests/misses is reported as a
# miss and does not fail the run.
proc run_cases {} {
    set expected_misses {}
    if {[file exists $::misses]} {
        foreach line [split [slurp $::misses] \n] {
            set line [string trim $line]
            if {$line ne "" && ![string match #* $line]} {
                lappend expected_misses [lindex [regexp -inline {^\S+} $line] 0]
            }
        }
    }

    set passed     0
    set failed     0
    set unexpected 0
    foreach {name body} $::case_list {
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
}
