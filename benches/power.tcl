#!/usr/bin/env tclsh
# Total supply power in each mode, by block: the analog part with its logic in d_cosim (ngspice), each
# block's supply on its own branch, plus the logic's own share from OpenSTA at the typical corner, with
# the activity of a gate-level run at each mode's clock.
#
#   tclsh benches/power.tcl                    <block>_fast_uw and <block>_slow_uw, the analog blocks' sum
#                                              (analog_*_uw), the logic's share, fast_uw and slow_uw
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

# the analog run's blocks, each on its own supply branch (benches/power_analog.inc), in the order of
# thumod_analog's supply pins, then the switch drivers
set analog_blocks {ota1 ota2 bias_mirror ref_ladder comparator switch_rails bootstrap switch_drivers}

# The stimulus with its modulator (thumod, every block's supply joined to vdd) replaced by thumod's own
# body with each block's supply on its own net: thumod_analog's supply pins (its vdd_ pins) take their own
# names and the control's, the switch drivers', vdd_drivers; the bench's bias current is drawn from the
# bias mirror's net. Fails if the stimulus or thumod is not as expected, or if a block would stay on vdd,
# where no branch would count it.
proc split_supplies {thumod stimulus} {
    set dut "xdut vdd vss inp inn ibias clk rst_n slow code3 code2 code1 code0 valid thumod"
    set bias "ibias vdd ibias 1u"
    set lines [split $stimulus \n]
    foreach line [list $dut $bias] {
        set found [lsearch -all -exact [lmap l $lines {string trim $l}] $line]
        if {[llength $found] != 1} {
            error "the stimulus holds [llength $found] lines \"$line\", not one"
        }
    }
    set text [regsub -all {\n\+} $thumod " "]
    if {![regexp -line {^\.subckt thumod_analog (.*)$} $text -> pins]} {
        error "no thumod_analog in thumod"
    }
    set supplies {}
    foreach pin $pins {
        if {![string match vdd_* $pin]} {
            break
        }
        lappend supplies $pin
    }
    if {[llength $supplies] == 0 || [lsearch -glob [lrange $pins [llength $supplies] end] vdd*] >= 0} {
        error "thumod_analog's supply pins are not its first pins: $pins"
    }
    if {![regexp {(?w)^\.subckt thumod vdd vss inp inn ibias clk rst_n slow code3 code2 code1 code0 valid\n(.*?)\n\.ends thumod} \
            $text -> body]} {
        error "no thumod with the stimulus's ports"
    }
    set split [list "* thumod's blocks, each on its own supply net (benches/power.tcl)"]
    foreach line [split $body \n] {
        set tokens [regexp -all -inline {\S+} $line]
        if {[llength $tokens] == 0 || [string index [lindex $tokens 0] 0] eq "*"} {
            continue
        }
        switch -- [lindex $tokens 0] {
            xanalog {
                set joined [lrange $tokens 1 [llength $supplies]]
                if {[lsort -unique $joined] ne "vdd"} {
                    error "xanalog's supply pins are on $joined, not vdd"
                }
                set tokens [lreplace $tokens 1 [llength $supplies] {*}$supplies]
            }
            xcontrol {
                if {[lindex $tokens 1] ne "vdd"} {
                    error "xcontrol's supply is on [lindex $tokens 1], not vdd"
                }
                set tokens [lreplace $tokens 1 1 vdd_drivers]
            }
        }
        if {[lsearch -exact $tokens vdd] >= 0} {
            error "[lindex $tokens 0] would stay on vdd, on no branch of its own"
        }
        lappend split {*}[wrap $tokens]
    }
    set out {}
    foreach line $lines {
        switch -- [string trim $line] [list \
            $dut {lappend out {*}$split} \
            $bias {lappend out "ibias vdd_bias ibias 1u"} \
            default {lappend out $line}]
    }
    return [join $out \n]
}

# an element's tokens as SPICE lines of at most about 100 characters
proc wrap {tokens} {
    set lines {}
    set line [lindex $tokens 0]
    foreach token [lrange $tokens 1 end] {
        if {[string length $line] + [string length $token] >= 100} {
            lappend lines $line
            set line "+ $token"
        } else {
            append line " $token"
        }
    }
    lappend lines $line
    return $lines
}

# each block's figure from one analog run, and their sum, which must be the whole supply's
proc analog_blocks {found} {
    global analog_blocks
    set total 0.0
    set blocks {}
    foreach block $analog_blocks {
        set value [dict get $found ${block}_uw]
        dict set blocks $block $value
        set total [expr {$total + $value}]
    }
    set supply [dict get $found supply_uw]
    if {abs($total - $supply) > 0.01} {
        error [format "the blocks sum to %.4f uW, the supply gives %.4f uW" $total $supply]
    }
    return [list $blocks $total]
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
    set stimulus [split_supplies [slurp [file join $root spice thumod.sp]] \
        [slurp [file join $root benches modulator_stimulus.inc]]]
    foreach {mode name} {0 fast 1 slow} {
        set analog_run($name) [start $folder analog_$name [list \
            ".include $header" ".include $netlist" ".include spice/thumod.sp" ".param mode=$mode" \
            $stimulus [slurp [file join $root benches power_analog.inc]]]]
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

    global analog_blocks
    set wanted [concat [lmap block $analog_blocks {string cat $block _uw}] supply_uw]
    foreach name {fast slow} {
        set found [finish $analog_run($name) $folder analog_$name $wanted]
        if {[catch {analog_blocks $found} result]} {
            error "analog_$name: $result"
        }
        lassign $result blocks($name) analog($name)
    }

    foreach block $analog_blocks {
        foreach name {fast slow} {
            puts [format "%s_%s_uw = %.4f" $block $name [dict get $blocks($name) $block]]
        }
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
