# Route violations and worst slack of the routed thumod_ctrl at the slow and fast corners, with the 5 % derate
set results $::env(FLOW_RESULTS)
set reports $::env(FLOW_REPORTS)
set libraries $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

define_corners slow fast
read_liberty -corner slow $libraries/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $libraries/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# detailed-route violations left in the routed design
set violations 0
set channel [open $reports/5_route_drc.rpt]
foreach line [split [read $channel] \n] {
    if {[string match "violation type:*" [string trim $line]]} { incr violations }
}
close $channel

set setup {}
set hold {}
foreach corner {slow fast} {
    lappend setup [sta::worst_slack -corner $corner -max]
    lappend hold [sta::worst_slack -corner $corner -min]
}
puts "route_violations = $violations"
puts [format "setup_slack_ns = %.3f" [tcl::mathfunc::min {*}$setup]]
puts [format "hold_slack_ns = %.3f" [tcl::mathfunc::min {*}$hold]]
