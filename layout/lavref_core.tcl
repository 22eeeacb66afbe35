# ------------------------------------------------------------------------------
# lavref_core.tcl   draws lavref_bias and lavref_out into build/layout
# ------------------------------------------------------------------------------
# Run from the project's root as
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/lavref_core.tcl
# LAVREF_CELLS may name a subset of the cells.

set source_folder [file normalize [file dirname [info script]]]
source [file join $source_folder lavref_lib.tcl]

set cells {lavref_bias lavref_out}
if {[info exists env(LAVREF_CELLS)]} {
    set cells $env(LAVREF_CELLS)
}
exit [lavref::build $cells $source_folder [file normalize build/layout]]
