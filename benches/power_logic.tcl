# The logic's supply power in OpenSTA at the typical corner (tt, 1.8 V, 25 C kit liberty), from the
# switching activity of a gate-level run of the synthesised netlist (benches/power_logic_tb.sv).
# Internal, switching and leakage power of every cell; the loads of the switch drivers' inputs are the
# timing constraints' 10 fF on every output; wires are left out, as in the transistor-level deck.
# usage: sta -no_init -exit benches/power_logic.tcl, with POWER_NETLIST, POWER_WRAPPER, POWER_VCD and
# POWER_PERIOD_NS set; prints logic_uw, and fails on an activity it could not read.

foreach name {POWER_NETLIST POWER_WRAPPER POWER_VCD POWER_PERIOD_NS PDK_ROOT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "power_logic: $name is not set"
        exit 1
    }
}
set period $::env(POWER_PERIOD_NS)

read_liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_verilog $::env(POWER_WRAPPER)
read_verilog $::env(POWER_NETLIST)
link_design thumod_ctrl_power
create_clock -name clk -period $period [get_ports clk]
set_load 0.01 [all_outputs]
read_vcd -scope power_logic_tb/dut $::env(POWER_VCD)

# every pin's activity from the run, none guessed
sta::with_output_to_variable annotation { report_activity_annotation }
if {![regexp {unannotated\s+(\d+)} $annotation -> unannotated] || $unannotated != 0} {
    puts stderr "power_logic: pins without activity from $::env(POWER_VCD): $annotation"
    exit 1
}
# q toggles once a clock in the run: its rate checks that the window and its time unit were read
lassign [get_property [get_ports q] activity] rate duty origin
if {$origin ne "vcd" || abs($rate * $period * 1e-9 - 1.0) > 0.01} {
    puts stderr "power_logic: q reads $rate toggles/s ($origin), not one a clock of $period ns"
    exit 1
}

lassign [sta::design_power [sta::cmd_scene]] internal switching leakage total
puts [format "logic_internal_uw = %.4f" [expr {1e6 * $internal}]]
puts [format "logic_switching_uw = %.4f" [expr {1e6 * $switching}]]
puts [format "logic_leakage_uw = %.6f" [expr {1e6 * $leakage}]]
puts [format "logic_uw = %.4f" [expr {1e6 * $total}]]
