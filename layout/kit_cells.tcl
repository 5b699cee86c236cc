# Batch driver: magic ... layout/kit_cells.tcl CELL ..., started in the output folder.
# Extracts kit standard cells from the kit's own layouts (libs.ref/sky130_fd_sc_hd/mag), capacitance
# only, and writes CELL.spice for each: the transistors with their drawn junction areas and perimeters
# (ad as pd ps), which the kit's SPICE netlist leaves at zero, and the cell's wiring and well
# capacitance. Exits non-zero on any error so that make stops.
if {[catch {
    set mag [file join $::env(PDK_ROOT) $::env(PDK) libs.ref sky130_fd_sc_hd mag]
    addpath $mag
    set cells [lrange $argv [lsearch -exact $argv [info script]]+1 end]
    if {$cells eq ""} {
        error "no cell named"
    }
    foreach cell $cells {
        if {![file exists [file join $mag $cell.mag]]} {
            error "no layout $cell.mag in $mag"
        }
        load $cell
        select top cell
        extract path .
        extract all
        ext2spice lvs
        ext2spice cthresh 0
        ext2spice -o $cell.spice
        if {![file exists $cell.spice]} {
            error "ext2spice wrote no $cell.spice"
        }
    }
} problem]} {
    puts stderr "kit_cells: $problem\n$::errorInfo"
    exit 1
}
exit 0
