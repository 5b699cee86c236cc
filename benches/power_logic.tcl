# The logic's supply power in OpenSTA at the typical corner (tt, 1.8 V, 25 C kit liberty): the routed
# thumod_ctrl of the stock flow (6_final.v) with its extracted parasitics (6_final.spef) and its propagated
# clock tree, and the switching activity of a gate-level run of that same netlist (benches/power_logic_tb.sv).
# Internal, switching and leakage power of every cell. Each output's load is the input capacitance of the
# switch-driver cells it drives (build/netlist/switch_drivers.spice names them, the liberty gives each pin);
# code and valid leave the IP and carry one buf_1 input, the least a receiving cell presents. The wire
# from each output cell to the block's pin is in the SPEF; the drivers sit at the block's edge, so no wire
# beyond it is added (the modulator's own wiring is not drawn yet).
# usage: sta -no_init -exit benches/power_logic.tcl, with POWER_NETLIST, POWER_SPEF, POWER_DRIVERS,
# POWER_VCD and POWER_PERIOD_NS set; prints logic_uw and its parts, and fails on a missing input or an
# activity it could not read.

proc fail {message} {
    puts stderr "power_logic: $message"
    exit 1
}

foreach name {POWER_NETLIST POWER_SPEF POWER_DRIVERS POWER_VCD POWER_PERIOD_NS PDK_ROOT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
foreach name {POWER_NETLIST POWER_SPEF POWER_DRIVERS POWER_VCD} {
    if {![file isfile $::env($name)] || [file size $::env($name)] == 0} {
        fail "no $::env($name) ($name)"
    }
}
set period $::env(POWER_PERIOD_NS)

set library sky130_fd_sc_hd__tt_025C_1v80
if {[catch {
    read_liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/$library.lib
    read_verilog $::env(POWER_NETLIST)
    link_design thumod_ctrl
} message]} {
    fail "the routed netlist $::env(POWER_NETLIST) does not link: $message"
}
create_clock -name clk -period $period [get_ports clk]
set_propagated_clock [all_clocks]
if {[catch {read_spef $::env(POWER_SPEF)} message]} {
    fail "the parasitics $::env(POWER_SPEF) do not read: $message"
}
# every net that joins a driver to a load has its parasitics (an output left open, such as a clock tree's
# dummy load or an unused half-adder sum, has nothing to route)
sta::with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
if {![regexp {Found (\d+) unannotated drivers.(.*)Found (\d+) partially} $annotation -> count list partial]} {
    fail "no parasitic annotation report: $annotation"
}
set unannotated {}
foreach name $list {
    set pin [get_pins -quiet $name]
    set joined 2
    catch {
        set joined 0
        foreach net [get_nets -quiet -of_objects $pin] {
            set joined [llength [get_pins -quiet -of_objects $net]]
        }
    }
    if {$pin eq "" || $joined > 1} { lappend unannotated $name }
}
if {$unannotated ne "" || $partial != 0} {
    fail "nets without parasitics from $::env(POWER_SPEF): $unannotated ($partial partial)"
}

# each output's load: the A pins of the driver cells on its d_ net
proc pin_cap_pf {cell} {
    global library
    set pins [get_lib_pins -quiet $library/$cell/A]
    if {[llength $pins] != 1} { fail "no input pin A of $cell in $library" }
    return [get_property [lindex $pins 0] capacitance]
}
set channel [open $::env(POWER_DRIVERS)]
set drivers [read $channel]
close $channel
set loads [dict create]
foreach line [split $drivers \n] {
    if {[regexp {^x\S*\s+d_(\w+)\s+.*\s(sky130_fd_sc_hd__\w+)\s*$} $line -> net cell]} {
        set sum [expr {[dict exists $loads $net] ? [dict get $loads $net] : 0.0}]
        dict set loads $net [expr {$sum + [pin_cap_pf $cell]}]
    }
}
set receiver [pin_cap_pf sky130_fd_sc_hd__buf_1]
set unloaded {}
foreach port [get_ports -quiet * -filter "direction == output"] {
    set name [get_full_name $port]
    # d_dac_up3 for the port dac_up[3]
    regsub {\[(\d+)\]$} $name {\1} key
    if {[dict exists $loads $key]} {
        set_load [dict get $loads $key] $port
        dict unset loads $key
    } elseif {[regexp {^(code\[\d\]|valid)$} $name]} {
        set_load $receiver $port
    } else {
        lappend unloaded $name
    }
}
if {$unloaded ne "" || [dict size $loads] != 0} {
    fail "outputs with no driver cell: $unloaded; driver inputs with no output: [dict keys $loads]"
}

if {[catch {read_vcd -scope power_logic_tb/dut $::env(POWER_VCD)} message]} {
    fail "the activity $::env(POWER_VCD) does not read: $message"
}

# every pin's activity from the run, none guessed
sta::with_output_to_variable annotation { report_activity_annotation }
if {![regexp {unannotated\s+(\d+)} $annotation -> unannotated] || $unannotated != 0} {
    fail "pins without activity from $::env(POWER_VCD): $annotation"
}
# q toggles once a clock in the run: its rate checks that the window and its time unit were read
lassign [get_property [get_ports q] activity] rate duty origin
if {$origin ne "vcd" || abs($rate * $period * 1e-9 - 1.0) > 0.01} {
    fail "q reads $rate toggles/s ($origin), not one a clock of $period ns"
}

# the routed cells by kind, and the wire capacitance of the SPEF (its D_NET totals, in its C_UNIT)
set cells 0
set kinds [dict create clock_buffers 0 delay_cells 0 clock_gates 0 flops 0]
foreach cell [get_cells *] {
    set master [get_property [get_property $cell liberty_cell] name]
    incr cells
    switch -glob -- $master {
        *__clkbuf_* - *__clkinv_* - *__clkinvlp_* { dict incr kinds clock_buffers }
        *__dlygate* - *__clkdlybuf* - *__dlymetal* { dict incr kinds delay_cells }
        *__dlclkp_* { dict incr kinds clock_gates }
        *__df* { dict incr kinds flops }
    }
}
set channel [open $::env(POWER_SPEF)]
set spef [read $channel]
close $channel
if {![regexp {\*C_UNIT\s+(\S+)\s+(PF|FF)} $spef -> scale unit]} { fail "no C_UNIT in $::env(POWER_SPEF)" }
set wire 0.0
foreach {match total} [regexp -all -inline {\*D_NET\s+\S+\s+(\S+)} $spef] {
    set wire [expr {$wire + $total}]
}
set wire_pf [expr {$wire * $scale * ($unit eq "FF" ? 1e-3 : 1.0)}]

# the power by group (clock network, registers, the rest) and in all
sta::with_output_to_variable report { report_power -digits 8 }
foreach {group label} {Sequential sequential Combinational combinational Clock clock} {
    if {![regexp "(?n)^$group\\s+\\S+\\s+\\S+\\s+\\S+\\s+(\\S+)" $report -> watts]} {
        fail "no $group line in report_power: $report"
    }
    puts [format "logic_%s_uw = %.4f" $label [expr {1e6 * $watts}]]
}
lassign [sta::design_power [sta::cmd_scene]] internal switching leakage total
puts "logic_cells = $cells"
dict for {kind count} $kinds { puts "logic_$kind = $count" }
puts [format "logic_wire_pf = %.4f" $wire_pf]
puts [format "logic_internal_uw = %.4f" [expr {1e6 * $internal}]]
puts [format "logic_switching_uw = %.4f" [expr {1e6 * $switching}]]
puts [format "logic_leakage_uw = %.6f" [expr {1e6 * $leakage}]]
puts [format "logic_uw = %.4f" [expr {1e6 * $total}]]
