#!/usr/bin/env tclsh
# Total supply power in each mode: the analog part with its logic in d_cosim (ngspice), plus the logic's
# own share from OpenSTA at the typical corner, with the activity of a gate-level run at each mode's clock.
#
#   tclsh benches/power.tcl                    fast_uw and slow_uw, analog and logic parts
#   tclsh benches/power.tcl --logic-transistor the logic's share from a transistor-level run of its kit
#                                              cells instead (benches/power_logic.inc, about 30 minutes),
#                                              as a cross-check of the OpenSTA figure
#
# The whole modulator with the logic at transistor level ran past 30 minutes for the two modes, and the
# logic alone past 60 minutes under load; doc/design-notes/logic-power.md compares the two methods.

source [file join [file dirname [info script]] spice_run.tcl]

# the logic's share in each mode, from its energy per frame and its idle power
proc logic_share {energy_pj idle_uw} {
    set fast_frame_us 1.0
    set slow_frame_us 4.0
    set fast [expr {$energy_pj / $fast_frame_us}]
    set slow [expr {($energy_pj - $idle_uw * $fast_frame_us) / $slow_frame_us + $idle_uw}]
    return [list $fast $slow]
}

# the logic's power at one clock period: activity of eight frames after warm-up in a gate-level run of the
# routed netlist, then OpenSTA on that netlist with its parasitics
proc logic_sta {root folder name period_ns} {
    set logic [file join $root build logic]
    set bench [file join $logic power_logic_tb.vvp]
    if {![file exists $bench]} {
        error "no $bench: run make logic-power"
    }
    set vcd [file join $folder logic_$name.vcd]
    set log [file join $folder logic_$name.log]
    if {[catch {exec vvp -n $bench +period_ns=$period_ns +frames=8 +vcd=$vcd >& $log} message]} {
        error "the activity run at $period_ns ns failed: $message; see $log"
    }
    set power [sta_logic_power $root $vcd $period_ns $log]
    # the power by group in each mode, and the routed netlist's cells and wire once
    set parts {logic_clock_uw logic_sequential_uw logic_combinational_uw}
    if {$name eq "fast"} {
        lappend parts logic_cells logic_clock_buffers logic_delay_cells logic_clock_gates logic_flops logic_wire_pf
    }
    dict for {part value} [figures [slurp $log] $parts] {
        puts "[string map [list logic_ logic_${name}_] $part] = $value"
    }
    return $power
}

# OpenSTA's logic power for the activity in a VCD at one clock period, on the stock flow's routed netlist
# and its SPEF under build/flow (or the two files given); its output is added to the log
proc sta_logic_power {root vcd period_ns log {netlist ""} {spef ""}} {
    set results [file join $root build flow results sky130hd thumod_ctrl base]
    if {$netlist eq ""} { set netlist [file join $results 6_final.v] }
    if {$spef eq ""} { set spef [file join $results 6_final.spef] }
    foreach file [list $netlist $spef] {
        if {![file isfile $file]} {
            error "no routed logic $file: run make logic-flow"
        }
    }
    set ::env(POWER_NETLIST) $netlist
    set ::env(POWER_SPEF) $spef
    set ::env(POWER_DRIVERS) [file join $root build netlist switch_drivers.spice]
    set ::env(POWER_VCD) $vcd
    set ::env(POWER_PERIOD_NS) $period_ns
    set script [file join $root benches power_logic.tcl]
    if {[catch {exec sta -no_init -exit $script >>& $log} message]} {
        error "OpenSTA failed at $period_ns ns: $message; see $log"
    }
    return [dict get [figures [slurp $log] logic_uw] logic_uw]
}

proc main {transistor} {
    global env
    set root [pwd]
    set folder [need SIGNOFF_DIR]
    set header [need SIGNOFF_HEADER]
    set netlist [need SIGNOFF_NETLIST]

    copy_assemblies $root $folder
    cd $folder

    # the two analog runs side by side, then the logic's share while they run
    foreach {mode name} {0 fast 1 slow} {
        set analog_run($name) [start $folder analog_$name [list \
            ".include $header" ".include $netlist" ".include spice/thumod.sp" ".param mode=$mode" \
            [slurp [file join $root benches modulator_stimulus.inc]] \
            [slurp [file join $root benches power_analog.inc]]]]
    }
    if {$transistor} {
        # the kit cells go after the netlist, which already defines the switch drivers' own
        set cells [file join $env(PDK_ROOT) $env(PDK) libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
        set logic_run [start $folder logic [list \
            ".include $header" ".include $netlist" ".include $cells" ".include spice/control_gates.sp" \
            [slurp [file join $root benches power_logic.inc]]]]
        set logic [finish $logic_run $folder logic {frame_energy_pj idle_uw}]
        lassign [logic_share [dict get $logic frame_energy_pj] [dict get $logic idle_uw]] logic_fast logic_slow
    } else {
        set logic_fast [logic_sta $root $folder fast 125]
        set logic_slow [logic_sta $root $folder slow 500]
    }

    foreach name {fast slow} {
        set analog($name) [dict get [finish $analog_run($name) $folder analog_$name analog_uw] analog_uw]
    }

    puts [format "analog_fast_uw = %.4f" $analog(fast)]
    puts [format "analog_slow_uw = %.4f" $analog(slow)]
    puts [format "logic_fast_uw = %.4f" $logic_fast]
    puts [format "logic_slow_uw = %.4f" $logic_slow]
    puts [format "fast_uw = %.4f" [expr {$analog(fast) + $logic_fast}]]
    puts [format "slow_uw = %.4f" [expr {$analog(slow) + $logic_slow}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set transistor [expr {$argv eq "--logic-transistor"}]
    if {!$transistor && $argv ne ""} {
        puts stderr "usage: tclsh benches/power.tcl \[--logic-transistor\]"
        exit 1
    }
    if {[catch {main $transistor} message]} {
        puts stderr "power: $message"
        exit 1
    }
}
