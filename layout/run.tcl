# Batch driver: magic ... layout/run.tcl CELL, started in the cell's build folder.
# Sources lib.tcl and layout/CELL.tcl, and exits non-zero on any error so that make stops.
set here [file dirname [file normalize [info script]]]
set cell [lindex $argv end]
if {[catch {
    source [file join $here lib.tcl]
    source [file join $here $cell.tcl]
} problem]} {
    puts stderr "layout $cell: $problem\n$::errorInfo"
    exit 1
}
exit 0
