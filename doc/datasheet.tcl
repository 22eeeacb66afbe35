# ------------------------------------------------------------------------------
# datasheet.tcl   writes doc/datasheet.rst from a whole sign-off run
# ------------------------------------------------------------------------------
# Usage: tclsh doc/datasheet.tcl ?RUN_ROOT?
# RUN_ROOT (default the project) is a checkout where `make test` and
# `make duty` ran. The script reads its build/signoff folders of lavref,
# lavref_core, lavref_support and lavref_macro, build/layout/lavref.lef,
# build/lavref_duty.csv and signoff/pending, names its commit, and fills the
# placeholders of doc/datasheet.rst.in into doc/datasheet.rst here.

package require csv
package require json

set root [file dirname [file dirname [file normalize [info script]]]]
set corners {tt ss_cold ff_hot}
set configurations {lavref lavref_core lavref_support lavref_macro}

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

proc slurp {path} {
    if {![file isfile $path]} {
        error "no such file: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# rows of spec/values.csv as dicts keyed by the header
proc read_values {folder} {
    set path [file join $folder spec values.csv]
    set lines [split [string trim [slurp $path]] \n]
    set header [csv::split [lindex $lines 0]]
    if {$header ne {row where value unit netlist}} {
        error "$path: unexpected header: $header"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            error "$path: garbled line: $line"
        }
        set row [dict create]
        foreach key $header field $fields {
            dict set row $key $field
        }
        if {![string is double -strict [dict get $row value]]} {
            error "$path: not a number: $line"
        }
        lappend rows $row
    }
    return $rows
}

proc read_report {folder} {
    return [json::json2dict [slurp [file join $folder report.json]]]
}

# ------------------------------------------------------------------------------
# Formatting
# ------------------------------------------------------------------------------

proc number {value} {
    if {$value == 0} {
        return 0
    }
    set magnitude [expr {abs($value)}]
    if {$magnitude >= 1e-3 && $magnitude < 1e5} {
        return [format %.4g $value]
    }
    return [format %.2e $value]
}

# RST simple table from a header and rows of cells
proc table {header rows} {
    set widths {}
    foreach cell $header {
        lappend widths [string length $cell]
    }
    foreach row $rows {
        set index 0
        foreach cell $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set format [join [lmap width $widths {string cat %- $width s}] "  "]
    set lines [list $rule [string trimright [format $format {*}$header]] $rule]
    foreach row $rows {
        lappend lines [string trimright [format $format {*}$row]]
    }
    lappend lines $rule
    return [join $lines \n]
}

# limit of a row from its item text, "(at least 0.4, at most 0.6)"
proc limit {text} {
    if {![regexp {\(((at least|at most)[^)]*)\)} $text -> words]} {
        error "no limit in: $text"
    }
    return $words
}

proc stretch_rows {report} {
    set names {}
    foreach note [dict get $report checks spec notes] {
        if {[regexp {^stretch row (\S+),} $note -> name]} {
            lappend names $name
        }
    }
    return $names
}

# The worst value of a row at one corner: over the temperatures, supplies or
# samples of that corner, the largest against a max and the smallest against
# a min.
proc worst {values row corner words} {
    set found {}
    foreach entry $values {
        if {[dict get $entry row] ne $row} {
            continue
        }
        set where [dict get $entry where]
        if {$where eq $corner || [string match "$corner *" $where] || [string match "$corner,*" $where]} {
            lappend found [dict get $entry value]
        }
    }
    if {$found eq {}} {
        return {}
    }
    if {[string match "at least*" $words] && ![string match "*at most*" $words]} {
        return [tcl::mathfunc::min {*}$found]
    }
    if {[string match "at most*" $words] && [llength $found] > 1} {
        return [tcl::mathfunc::max {*}$found]
    }
    return [lindex $found 0]
}

proc unit_of {values row} {
    foreach entry $values {
        if {[dict get $entry row] eq $row} {
            return [dict get $entry unit]
        }
    }
    return ""
}

proc source_of {values row} {
    set sources {}
    foreach entry $values {
        if {[dict get $entry row] eq $row} {
            lappend sources [dict get $entry netlist]
        }
    }
    return [join [lsort -unique $sources] ", "]
}

# ------------------------------------------------------------------------------
# Sections
# ------------------------------------------------------------------------------

proc rows_table {folder} {
    global corners
    set values [read_values $folder]
    set report [read_report $folder]
    set stretch [stretch_rows $report]
    set lines {}
    foreach item [dict get $report checks spec items] {
        set name [dict get $item name]
        if {$name eq "corners"} {
            continue
        }
        set words [limit [dict get $item text]]
        if {$name in $stretch} {
            set words "stretch, $words"
        }
        set unit [unit_of $values $name]
        set cells [list $name "$words $unit"]
        foreach corner $corners {
            set value [worst $values $name $corner $words]
            lappend cells [expr {$value eq {} ? "not run" : [number $value]}]
        }
        lappend cells [dict get $item status] [source_of $values $name]
        lappend lines $cells
    }
    return [table {Row Limit tt ss_cold ff_hot Status Source} $lines]
}

proc drawn_table {run} {
    global corners
    set lines {}
    foreach name {lavref_core lavref_support lavref_macro} {
        set folder [file join $run $name]
        set report [read_report $folder]
        set values [read_values $folder]
        set cells_drc {}
        foreach item [dict get $report checks drc items] {
            lappend cells_drc [dict get $item name]
        }
        set drc [dict get $report checks drc status]
        set lvs [dict get $report checks lvs status]
        foreach item [dict get $report checks spec items] {
            set row [dict get $item name]
            if {$row eq "corners"} {
                continue
            }
            set words [limit [dict get $item text]]
            set cells [list $name $row "$words [unit_of $values $row]"]
            foreach corner $corners {
                set value [worst $values $row $corner $words]
                lappend cells [expr {$value eq {} ? "not run" : [number $value]}]
            }
            lappend cells $drc $lvs [dict get $report verdict]
            lappend lines $cells
        }
    }
    return [table {Configuration Row Limit tt ss_cold ff_hot DRC LVS Verdict} $lines]
}

# enabled supply current printed by the enable run of each corner
proc current_table {folder} {
    global corners
    set cells {}
    foreach corner $corners {
        set log [slurp [file join $folder spec enable $corner run.log]]
        if {![regexp -line {^idd_na = (\S+)$} $log -> value]} {
            error "no idd_na in the enable run at $corner"
        }
        lappend cells "[number $value] nA"
    }
    return [table $corners [list $cells]]
}

# fitted parameters of the model bench at each corner
proc model_table {folder} {
    global corners
    set parameters [dict create]
    set names {}
    foreach corner $corners {
        set path [file join $folder spec model $corner model.params]
        foreach line [split [slurp $path] \n] {
            set line [string trim [regsub {#.*$} $line ""]]
            if {$line eq ""} {
                continue
            }
            if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
                error "$path: garbled line: $line"
            }
            lassign $line name value
            if {$name ni $names} {
                lappend names $name
            }
            dict set parameters $name $corner $value
        }
    }
    set lines {}
    foreach name $names {
        set cells [list $name]
        foreach corner $corners {
            if {![dict exists $parameters $name $corner]} {
                error "the model bench at $corner lacks $name"
            }
            lappend cells [number [dict get $parameters $name $corner]]
        }
        lappend lines $cells
    }
    return [table [list Parameter {*}$corners] $lines]
}

# mean supply current of the model against the off time, a column a corner
proc duty_table {path} {
    global corners
    set lines [split [string trim [slurp $path]] \n]
    if {[lindex $lines 0] ne "corner,off_ms,on_us,duty_pct,idd_mean_na"} {
        error "$path: unexpected header: [lindex $lines 0]"
    }
    set offs {}
    set table [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            error "$path: garbled line: $line"
        }
        lassign $fields corner off on duty mean
        foreach value [list $off $on $duty $mean] {
            if {![string is double -strict $value]} {
                error "$path: not a number: $line"
            }
        }
        if {$off ni $offs} {
            lappend offs $off
        }
        dict set table $off $corner [list $on $duty $mean]
    }
    set header {{Off time (ms)}}
    foreach corner $corners {
        lappend header "$corner duty (%)" "$corner mean (nA)"
    }
    set rows {}
    foreach off $offs {
        set row [list $off]
        foreach corner $corners {
            if {![dict exists $table $off $corner]} {
                error "$path: no $corner row for $off ms"
            }
            lassign [dict get $table $off $corner] on duty mean
            lappend row [number $duty] [number $mean]
        }
        lappend rows $row
    }
    set ons [lmap corner $corners {
        format "%s %.0f us" $corner [lindex [dict get $table [lindex $offs 0] $corner] 0]
    }]
    return "[table $header $rows]\n\nThe on-times, the model's wake-up plus 1 ms, are [join $ons {, }]."
}

# macro size and pins from the LEF, and the blocks' areas from the runs
proc layout_tables {run lef} {
    set text [slurp $lef]
    if {![regexp {SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $text -> width height]} {
        error "$lef has no SIZE"
    }
    set pins {}
    foreach {match name body} [regexp -all -inline {PIN (\S+)\n(.*?)END \1} $text] {
        if {![regexp {LAYER (\S+) ;\s*RECT (\S+) (\S+) (\S+) (\S+) ;} $body -> layer x1 y1 x2 y2]} {
            error "$lef: pin $name has no rectangle"
        }
        regexp {DIRECTION (\S+) ;} $body -> direction
        lappend pins [list $name [string tolower $direction] $layer \
            [format "%.2f, %.2f" [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]]
    }
    set area [format %.0f [expr {$width * $height}]]
    set result "The macro measures $width x $height um ($area um2). Its pins are listed\nbelow, each at the centre of its shape, in um from the lower left corner.\n\n"
    append result [table {Pin Direction Layer Position} $pins]

    set blocks {}
    foreach name {lavref_core lavref_support lavref_macro} {
        set report [read_report [file join $run $name]]
        dict for {figure entry} [dict get $report checks lvs figures] {
            if {[regexp {^(\S+)\.area_um2$} $figure -> cell] && ![dict exists $blocks $cell]} {
                set wiring ""
                if {[dict exists $report checks pex figures $cell.wiring_fF value]} {
                    set wiring [number [dict get $report checks pex figures $cell.wiring_fF value]]
                }
                dict set blocks $cell [list [number [dict get $entry value]] $wiring $name]
            }
        }
    }
    set lines {}
    foreach cell [lsort [dict keys $blocks]] {
        lappend lines [list $cell {*}[dict get $blocks $cell]]
    }
    append result "\n\nThe drawn cells and their extracted wiring are listed below.\n\n"
    append result [table {Cell {Area (um2)} {Wiring (fF)} Configuration} $lines]
    return $result
}

proc pending_text {path} {
    set rows {}
    foreach line [split [slurp $path] \n] {
        if {[string match #* $line] || [string trim $line] eq ""} {
            continue
        }
        lappend rows [list [lindex $line 0] [string trim [string range $line [string length [lindex $line 0]] end]]]
    }
    set text "11. Open items\n==============\n\n"
    if {$rows eq {}} {
        append text "signoff/pending is empty: no row is open and every part is built."
    } else {
        append text "The rows below stand in signoff/pending and are printed by CI.\n\n"
        append text [table {Key Reason} $rows]
    }
    return $text
}

proc run_text {checkout run} {
    global configurations
    set commit [exec git -C $checkout rev-parse --short HEAD]
    if {[exec git -C $checkout status --porcelain --untracked-files=no] ne ""} {
        error "$checkout has uncommitted changes, so no commit names its run"
    }
    set verdicts {}
    foreach name $configurations {
        lappend verdicts "$name [dict get [read_report [file join $run $name]] verdict]"
    }
    return "The figures of this datasheet come from one run of ``make test`` (``signoff run``\non each configuration) on commit $commit, with the verdicts\n[join $verdicts {, }]."
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

proc main {arguments} {
    global root
    set checkout $root
    if {[llength $arguments] == 1} {
        set checkout [file normalize [lindex $arguments 0]]
    } elseif {[llength $arguments] > 1} {
        error "usage: tclsh doc/datasheet.tcl ?RUN_ROOT?"
    }
    set run [file join $checkout build signoff]

    set sections [dict create \
        @GENERATED@ ".. Generated by doc/datasheet.tcl from doc/datasheet.rst.in and a sign-off run.\n   Edit those two and run make datasheet, not this file." \
        @RUN@     [run_text $checkout $run] \
        @ROWS@    [rows_table [file join $run lavref]] \
        @DRAWN@   [drawn_table $run] \
        @CURRENT@ [current_table [file join $run lavref]] \
        @DUTY@    [duty_table [file join $checkout build lavref_duty.csv]] \
        @MODEL@   [model_table [file join $run lavref]] \
        @LAYOUT@  [layout_tables $run [file join $checkout build layout lavref.lef]] \
        @PENDING@ [pending_text [file join $checkout signoff pending]]]

    set text [slurp [file join $root doc datasheet.rst.in]]
    dict for {key value} $sections {
        if {[string first $key $text] < 0} {
            error "the template has no $key"
        }
        set text [string map [list $key $value] $text]
    }
    set channel [open [file join $root doc datasheet.rst] w]
    puts -nonewline $channel $text
    close $channel
    puts "wrote doc/datasheet.rst"
}

if {[catch {main $argv} message]} {
    puts stderr "datasheet.tcl: $message"
    exit 1
}
