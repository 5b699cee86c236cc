#!/usr/bin/env tclsh
# Tests of the project's own measurements. Prints "N passed, N failed".

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas modulator_dc.tcl]
source [file join $root benches power.tcl]
set cases [file join $root tests cases modulator_dc]

set passed 0
set failed 0

proc report {name ok detail} {
    global passed failed
    if {$ok} {
        incr passed
        puts "pass  $name"
    } else {
        incr failed
        puts "FAIL  $name: $detail"
    }
}

proc near {name got want tolerance} {
    report $name [expr {abs($got - $want) <= $tolerance}] "got $got, want $want"
}

# runs the script as CI does, and gives its exit code and output
proc run_script {vdd arguments} {
    global root env
    set env(SIGNOFF_VDD) $vdd
    set status [catch {exec tclsh [file join $root meas modulator_dc.tcl] {*}$arguments 2>@1} output]
    return [list $status $output]
}

# mean of codes 3 to 12 and its error against the input
set frames [modulator_dc::read_frames [file join $cases mean.txt] 1.8]
near mean_code [modulator_dc::mean_code $frames] 9.5 1e-9
near error_positive [modulator_dc::error_pct_fs 9.5 0.150] [expr {100.0 / 120.0}] 1e-9
near error_negative [modulator_dc::error_pct_fs 9.0 0.150] -2.5 1e-9
lassign [run_script 1.8 [list 0.150 [file join $cases mean.txt]]] status output
report script_prints_error [expr {$status == 0 && [regexp {(?n)^error_pct_fs = 0\.8333$} $output]}] $output

# loop checks: planted X1, X2 and code faults of known size
foreach {file vdd x1 x2 code} {
    loop.txt          1.8  3.0 5.0 0.5
    loop_reversed.txt 1.8  3.0 5.0 0.5
    loop_low_supply.txt 1.62 7.0 5.0 0.4444444444
} {
    set frames [modulator_dc::read_frames [file join $cases $file] $vdd]
    near "x1_step $file" [modulator_dc::x1_step_error_mv $frames $vdd] $x1 1e-6
    near "x2_step $file" [modulator_dc::x2_step_error_mv $frames] $x2 1e-6
    near "code_error $file" [modulator_dc::code_error_lsb $frames $vdd] $code 1e-6
}

# a step after conversion 12: the first twelve are judged alone, the rest under large_ names
# (planted: X1 +4.5 mV in conversion 13, X2 +6 mV in conversion 15, which puts Y 6 mV above code 12)
lassign [run_script 1.8 [list 0.150 --step 0.450 [file join $cases step.txt]]] status output
report step_runs [expr {$status == 0}] $output
foreach {name want} {
    mean_code 9.3 error_pct_fs 0.5 code_error_lsb 0 x1_step_error_mv 0 x2_step_error_mv 0
    large_mean_code 13.2 large_code_error_lsb 0.075 large_x1_step_error_mv 4.5 large_x2_step_error_mv 6.0
} {
    if {[regexp "(?n)^$name = (\\S+)$" $output -> got]} {
        near "step $name" $got $want 1e-4
    } else {
        report "step $name" 0 "not printed: $output"
    }
}
lassign [run_script 1.8 [list 0.150 [file join $cases step.txt]]] status output
report "no step: no large_ figures" [expr {$status == 0 && ![regexp {large_} $output]}] $output
lassign [run_script 1.8 [list 0.150 --step 0.450 [file join $cases step_short.txt]]] status output
report "rejects too few conversions after the step" [expr {$status != 0}] "exit $status: $output"
lassign [run_script 1.8 [list 0.150 --step nokit [file join $cases step.txt]]] status output
report "rejects a step that is no number" [expr {$status != 0}] "exit $status: $output"

# inputs that must fail
foreach file {garbled.txt truncated.txt mid_level.txt out_of_order.txt short_row.txt no_such_file.txt} {
    lassign [run_script 1.8 [list 0.150 [file join $cases $file]]] status output
    report "rejects $file" [expr {$status != 0}] "exit $status: $output"
}
lassign [run_script nokit [list 0.150 [file join $cases mean.txt]]] status output
report "rejects a supply that is no number" [expr {$status != 0}] "exit $status: $output"

# power: the logic's share in each mode, and the figures of a log
lassign [logic_share 10.0 0.1] fast slow
near logic_share_fast $fast 10.0 1e-9
near logic_share_slow $slow 2.575 1e-9
set power_cases [file join $root tests cases power]
set channel [open [file join $power_cases analog_fast.log]]
set text [read $channel]
close $channel
near power_figure [dict get [figures $text analog_uw] analog_uw] 63.0 1e-9
foreach file {failed_measure.log no_figure.log} {
    set channel [open [file join $power_cases $file]]
    set text [read $channel]
    close $channel
    report "power rejects $file" [catch {figures $text analog_uw}] "accepted"
}

# the logic's power in OpenSTA: the same activity at four times the clock period costs a quarter
# (leakage is five orders below), and a window or clock the script did not read right must fail
set logic [file join $root build logic]
set scratch [file join $root build tests power_logic]
file mkdir $scratch
proc logic_power {vcd period} {
    global root scratch
    set log [file join $scratch [file rootname [file tail $vcd]]_$period.log]
    file delete $log
    if {[catch {sta_logic_power $root $vcd $period $log} value]} {
        return "failed: $value"
    }
    return $value
}
foreach {name period} {fast 125 slow 500} {
    set vcd($name) [file join $scratch $name.vcd]
    exec vvp -n [file join $logic power_logic_tb.vvp] +period_ns=$period +frames=2 +vcd=$vcd($name)
    set power($name) [logic_power $vcd($name) $period]
}
if {[string is double -strict $power(fast)] && [string is double -strict $power(slow)]} {
    near "logic power a quarter at a quarter of the clock" [expr {$power(fast) / $power(slow)}] 4.0 0.02
} else {
    report "logic power in both modes" 0 "fast: $power(fast); slow: $power(slow)"
}
report "logic power rejects a clock unlike the run's" \
    [expr {![string is double -strict [logic_power $vcd(fast) 500]]}] "accepted"
report "logic power rejects a missing activity file" \
    [expr {![string is double -strict [logic_power [file join $scratch no_such.vcd] 125]]}] "accepted"
set text [slurp $vcd(fast)]
set truncated [file join $scratch truncated.vcd]
spit $truncated [string range $text 0 [expr {[string first {$enddefinitions} $text] - 1}]]
report "logic power rejects an activity file cut before its values" \
    [expr {![string is double -strict [logic_power $truncated 125]]}] "accepted"

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
