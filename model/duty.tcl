# ------------------------------------------------------------------------------
# duty.tcl   mean supply current of the model under EN duty cycling
# ------------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches model.tcl]

set corners   {tt ss_cold ff_hot}
set off_ms    {10 30 100 300 1000}
set on_extra  1000.0
set rise_us   1.0
set runs      [file join $root build signoff lavref spec model]
set work      [file join $root build duty]
set table     [file join $root build lavref_duty.csv]

proc parameter {path name} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -line "^$name\\s+(\\S+)\\s*$" $text -> value] || ![string is double -strict $value]} {
        error "$path gives no $name"
    }
    return $value
}

# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------

# The model bench's run folders of a whole sign-off run, or of another run
# given as the argument (make model-corners leaves build/work/model/spec/model).
proc duty_main {arguments} {
    global corners off_ms on_extra rise_us runs work table

    if {[llength $arguments] == 1} {
        set runs [file normalize [lindex $arguments 0]]
    } elseif {[llength $arguments] > 1} {
        error "usage: tclsh model/duty.tcl ?MODEL_RUN_FOLDER?"
    }

    foreach corner $corners {
        set path [file join $runs $corner model.params]
        if {![file isfile $path]} {
            error "no model parameters for $corner in $path; run make test, or make\
                model-corners and give build/work/model/spec/model"
        }
        dict set sources $corner $path
    }
    file delete -force $work
    set binary [model::build [file join $work verilator]]

    set rows {}
    foreach corner $corners {
        set path [dict get $sources $corner]
        set common [dict create vdd [parameter $path vdd_ref] temp [parameter $path temp_ref] \
            sample_ns 200]

        # the model's own wake-up at this corner
        set record [file join $work wake_$corner.dat]
        model::run $binary $path [dict merge $common [dict create rise_us 20 stop_us 1560 record $record]]
        set wake_us [dict get [wake::measure $record] wake_us]
        set on_us [expr {$wake_us + $on_extra}]

        # one period, from an EN rise to the next
        foreach off $off_ms {
            set period_us [expr {$on_us + $off * 1e3}]
            set mean [model::run $binary $path [dict merge $common [dict create \
                rise_us $rise_us fall_us [expr {$rise_us + $on_us}] \
                stop_us [expr {$rise_us + $period_us}] mean_from_us $rise_us]]]
            lappend rows [list $corner $off [format %.1f $on_us] \
                [format %.4f [expr {100.0 * $on_us / $period_us}]] [format %.4f [expr {$mean * 1e9}]]]
        }
    }

    # table
    set channel [open $table w]
    puts $channel "corner,off_ms,on_us,duty_pct,idd_mean_na"
    foreach row $rows {
        puts $channel [join $row ,]
    }
    close $channel

    puts [format "%-8s %8s %9s %9s %12s" corner off_ms on_us duty_pct idd_mean_na]
    foreach row $rows {
        puts [format "%-8s %8s %9s %9s %12s" {*}$row]
    }
    puts "written to [file join build [file tail $table]]"
}

if {[catch {duty_main $argv} message]} {
    puts stderr "duty.tcl: [string map {\n { }} $message]"
    exit 1
}
