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

# power by block: every block's figure from a log whose blocks sum to the supply, and a log with a block
# missing or a sum unlike the supply must fail
set text [slurp [file join $power_cases analog_blocks.log]]
set wanted [concat [lmap block $analog_blocks {string cat $block _uw}] supply_uw]
if {[catch {analog_blocks [figures $text $wanted]} result]} {
    report "power by block" 0 $result
} else {
    lassign $result blocks total
    near "power by block: sum" $total 63.0 1e-9
    near "power by block: ota1" [dict get $blocks ota1] 20.0 1e-9
    near "power by block: switch drivers" [dict get $blocks switch_drivers] 11.0 1e-9
}
foreach file {block_missing.log blocks_unlike_supply.log} {
    set text [slurp [file join $power_cases $file]]
    report "power by block rejects $file" [catch {analog_blocks [figures $text $wanted]}] "accepted"
}

# power by block: the stimulus's modulator becomes thumod's body with each block on its own supply net;
# a block that would stay on vdd, or a stimulus without the modulator, must fail
set thumod [slurp [file join $root spice thumod.sp]]
set stimulus [slurp [file join $root benches modulator_stimulus.inc]]
if {[catch {split_supplies $thumod $stimulus} split]} {
    report "split supplies" 0 $split
} else {
    set joined [regsub -all {\n\+} $split " "]
    report "split supplies: analog pins" [regexp -line \
        {^xanalog vdd_ota1 vdd_ota2 vdd_bias vdd_ref vdd_comp vdd_sw vdd_boot vss inp inn ibias } $joined] $split
    report "split supplies: drivers" [regexp -line {^xcontrol vdd_drivers vss clk rst_n q } $joined] $split
    report "split supplies: bias current" [regexp -line {^ibias vdd_bias ibias 1u$} $joined] $split
    report "split supplies: no modulator on vdd" [expr {![regexp -line {^x\S* vdd } $joined]}] $split
}
set stray [string map [list "\n.ends thumod" "\nxstray vdd vss stray\n.ends thumod"] $thumod]
report "split supplies rejects a block left on vdd" [catch {split_supplies $stray $stimulus}] "accepted"
set unsplit [string map [list "xanalog vdd vdd vdd vdd vdd vdd vdd vss" "xanalog vdd vdd vdd vdd vdd vdd vss vss"] $thumod]
report "split supplies rejects a supply pin off vdd" [catch {split_supplies $unsplit $stimulus}] "accepted"
set nodut [regsub -line {^xdut .*$} $stimulus "* no modulator"]
report "split supplies rejects a stimulus without the modulator" [catch {split_supplies $thumod $nodut}] \
    "accepted"

# Schreier figure of merit: a known answer in each mode, 3.01 dB for a factor of 2 in power, and a
# missing or garbled figure must fail
source [file join $root meas fom.tcl]
set fom_cases [file join $root tests cases fom]
near "fom known answer" [fom::schreier_db 80.0 10000.0 100.0] 160.0 1e-9
near "fom twice the power" [expr {[fom::schreier_db 80.0 10000.0 100.0] - [fom::schreier_db 80.0 10000.0 200.0]}] \
    3.0103 1e-4
if {[catch {fom::modes [fom::read_values [list [file join $fom_cases values.csv]] tt]} result]} {
    report "fom of both modes" 0 $result
} else {
    near "fom fast mode" [dict get $result fast] 160.0 1e-9
    near "fom slow mode" [dict get $result slow] 160.0 1e-9
}
# the values.csv that signoff writes quotes a field that holds a comma
if {[catch {fom::modes [fom::read_values [list [file join $fom_cases quoted.csv]] tt]} result]} {
    report "fom from quoted fields" 0 $result
} else {
    near "fom from quoted fields, fast" [dict get $result fast] 160.0 1e-9
    near "fom from quoted fields, slow" [dict get $result slow] 160.0 1e-9
}
report "fom rejects a quote left open" [catch {fom::split_csv {a,"b,c}}] "accepted"
set fields [fom::split_csv {a,"b, ""c""",d}]
report "fom splits a quoted field" [expr {[llength $fields] == 3 && [lindex $fields 1] eq {b, "c"}}] $fields
if {[catch {fom::modes [fom::read_values [list [file join $fom_cases model.csv] [file join $fom_cases power.csv]] tt]} \
        result]} {
    report "fom from two runs" 0 $result
} else {
    near "fom from two runs" [dict get $result slow] 160.0 1e-9
}
foreach file {missing.csv garbled.csv no_such.csv} {
    report "fom rejects $file" [catch {fom::modes [fom::read_values [list [file join $fom_cases $file]] tt]}] \
        "accepted"
}
report "fom rejects a power that is no number" [catch {fom::schreier_db 80.0 10000.0 failed}] "accepted"
report "fom rejects a zero power" [catch {fom::schreier_db 80.0 10000.0 0}] "accepted"
report "fom rejects a row given twice" [catch {fom::read_values [list [file join $fom_cases values.csv] \
    [file join $fom_cases power.csv]] tt}] "accepted"

# the logic's power in OpenSTA on the routed netlist and its SPEF: the same activity at four times the clock
# period costs a quarter (leakage is five orders below), and a window or clock the script did not read
# right, or a missing routed netlist or SPEF, must fail
set logic [file join $root build logic]
set scratch [file join $root build tests power_logic]
file mkdir $scratch
proc logic_power {vcd period args} {
    global root scratch
    set log [file join $scratch [file rootname [file tail $vcd]]_$period.log]
    file delete $log
    if {[catch {sta_logic_power $root $vcd $period $log {*}$args} value]} {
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
set routed [file join $root build flow results sky130hd thumod_ctrl base]
report "logic power rejects a missing SPEF" [expr {![string is double -strict \
    [logic_power $vcd(fast) 125 [file join $routed 6_final.v] [file join $scratch no_such.spef]]]}] "accepted"
report "logic power rejects a missing routed netlist" [expr {![string is double -strict \
    [logic_power $vcd(fast) 125 [file join $scratch no_such.v] [file join $routed 6_final.spef]]]}] "accepted"
set text [slurp [file join $routed 6_final.spef]]
set cut [file join $scratch cut.spef]
spit $cut [string range $text 0 [expr {[string first {*D_NET} $text] - 1}]]
report "logic power rejects a SPEF cut before its nets" [expr {![string is double -strict \
    [logic_power $vcd(fast) 125 [file join $routed 6_final.v] $cut]]}] "accepted"

# spectrum: SNDR, DR, mean code and the worst corner from a code record (meas/spectrum.tcl)
source [file join $root meas spectrum.tcl]
set spectrum_cases [file join $root tests cases spectrum]
set spectrum_scratch [file join $root build tests spectrum]
file mkdir $spectrum_scratch
set pi [expr {acos(-1.0)}]

# fixed-seed uniform numbers in [0, 1): a 32-bit linear congruence (a = 1664525, c = 1013904223)
set lcg_state 20261223
proc uniform {} {
    global lcg_state
    set lcg_state [expr {(1664525 * $lcg_state + 1013904223) & 0xFFFFFFFF}]
    return [expr {$lcg_state / 4294967296.0}]
}

# n levels at fs: the sum of sines {peak_lsb frequency_hz phase_rad}
proc sines {n fs components} {
    global pi
    set levels [lrepeat $n 0.0]
    foreach component $components {
        lassign $component peak frequency phase
        set step [expr {2.0 * $pi * $frequency / $fs}]
        set i 0
        set levels [lmap level $levels {
            set level [expr {$level + $peak * sin($step * $i + $phase)}]
            incr i
            set level
        }]
    }
    return $levels
}

proc dbfs {power} {
    return [expr {10.0 * log10($power / (7.5 * 7.5 / 2.0))}]
}

# the transform: an impulse is flat, a cosine on bin 1 of 8 gives N/2 there, lengths must match
lassign [spectrum::fft {1 0 0 0} {0 0 0 0}] re im
report "fft of an impulse" [expr {$re eq {1.0 1.0 1.0 1.0} && $im eq {0.0 0.0 0.0 0.0}}] "$re / $im"
set cosine [lmap i {0 1 2 3 4 5 6 7} {expr {cos(2.0 * $pi * $i / 8)}}]
lassign [spectrum::fft $cosine [lrepeat 8 0.0]] re im
near "fft cosine on bin 1" [lindex $re 1] 4.0 1e-12
near "fft cosine, bin 2 empty" [expr {abs([lindex $re 2]) + abs([lindex $im 2])}] 0.0 1e-12
near "fft cosine on bin 7" [lindex $re 7] 4.0 1e-12
report "fft rejects a length that is no power of two" [catch {spectrum::fft {1 2 3} {0 0 0}}] "accepted"
report "fft rejects unequal parts" [catch {spectrum::fft {1 2} {0 0 0 0}}] "accepted"
near "window noise bandwidth" [spectrum::noise_bandwidth 1024] 2.6319 1e-4

# a tone of known level with four spurs of known power, all off the tone's lobe, 32768 points at 1 MHz
# (bin 30.52 Hz): the tone at bin 20.37, its second and third harmonics at bins 40.74 and 61.11
# (under 2.5 kHz, bin 81), one spur on bin 200 and one at bin 300.6 (both between 2.5 and 10 kHz)
set n 32768
set bin [expr {1e6 / $n}]
set spurs [list \
    [list 3.75e-3 [expr {40.74 * $bin}] 0.4] [list 1.875e-3 [expr {61.11 * $bin}] 1.1] \
    [list 1.0e-3 [expr {200 * $bin}] 0.0] [list 2.5e-3 [expr {300.6 * $bin}] 2.0]]
set record [sines $n 1e6 [concat [list [list 3.75 [expr {20.37 * $bin}] 0.3]] $spurs]]
set spur_power {}
foreach spur $spurs {
    lappend spur_power [expr {[lindex $spur 0] ** 2 / 2.0}]
}
set signal [expr {3.75 ** 2 / 2.0}]
set wide [expr {[tcl::mathop::+ {*}$spur_power]}]
set narrow [expr {[lindex $spur_power 0] + [lindex $spur_power 1]}]
set figures [spectrum::sndr $record 1e6 10e3]
near "sndr tone and spurs" [dict get $figures sndr_db] [expr {10.0 * log10($signal / $wide)}] 0.01
near "sndr signal level" [dict get $figures signal_dbfs] [dbfs $signal] 0.001
near "sndr noise level" [dict get $figures noise_dbfs] [dbfs $wide] 0.01
near "sndr tone frequency" [dict get $figures tone_hz] [expr {20.37 * $bin}] 0.01

# the plotted spectrum: the tone's lobe sums to its level, and bin 200's spur reads its power
set points [spectrum::spectrum_dbfs $record 1e6]
set lobe_power 0.0
foreach point [lrange $points 13 27] {
    set lobe_power [expr {$lobe_power + 10.0 ** ([lindex $point 1] / 10.0)}]
}
near "plotted tone level" [expr {10.0 * log10($lobe_power)}] [dbfs $signal] 0.001
near "plotted frequency of bin 200" [lindex $points 200 0] [expr {200 * $bin}] 1e-9
report "plotted spectrum up to half the rate" [expr {[llength $points] == $n / 2 + 1}] [llength $points]

# the same record with its sign reversed reads the same
set reversed [spectrum::sndr [lmap x $record {expr {-$x}}] 1e6 10e3]
near "sndr reversed sign" [dict get $reversed sndr_db] [dict get $figures sndr_db] 1e-9
near "signal level reversed sign" [dict get $reversed signal_dbfs] [dict get $figures signal_dbfs] 1e-9

# a tone given by its frequency is measured under a larger spur: 3.75e-3 LSB at bin 20.37 with the
# record's 3.75 LSB tone taken for the spur, so the roles swap and the SNDR is the same ratio inverted
set small [sines $n 1e6 [list [list 3.75e-3 [expr {20.37 * $bin}] 0.3] [list 3.75 [expr {200.4 * $bin}] 1.0]]]
set given [spectrum::sndr $small 1e6 10e3 [expr {20.37 * $bin}]]
near "sndr of a given tone under a larger spur" [dict get $given sndr_db] -60.0 0.01
near "signal level of a given tone" [dict get $given signal_dbfs] [dbfs [expr {3.75e-3 ** 2 / 2.0}]] 0.001
set found [spectrum::sndr $small 1e6 10e3]
near "the largest tone when none is given" [dict get $found sndr_db] 60.0 0.01
report "sndr rejects a given tone outside the band" [catch {spectrum::sndr $small 1e6 10e3 20e3}] "accepted"

# the slow mode's band at the fast rate leaves the two upper spurs out; at the slow mode's rate the
# same record is the same spectrum a quarter as high
set slow_band [spectrum::sndr $record 1e6 2.5e3]
near "noise in 2.5 kHz at 1 MHz" [dict get $slow_band noise_dbfs] [dbfs $narrow] 0.01
near "noise 2.5 against 10 kHz" [expr {[dict get $figures noise_dbfs] - [dict get $slow_band noise_dbfs]}] \
    [expr {10.0 * log10($wide / $narrow)}] 0.01
set slow_rate [spectrum::sndr $record 250e3 2.5e3]
near "sndr at 250 kHz in 2.5 kHz" [dict get $slow_rate sndr_db] [dict get $figures sndr_db] 1e-9
near "tone at 250 kHz" [dict get $slow_rate tone_hz] [expr {[dict get $figures tone_hz] / 4.0}] 1e-6

# a tone and fixed-seed white noise, uniform in +-0.05 LSB (variance 0.05^2 / 3), 65536 points at
# 1 MHz: a 125 kHz band holds a quarter of it (8192 bins, about 0.1 dB of spread; the 22 bins under
# the DC and tone lobes take 0.01 dB)
set n 65536
set record [sines $n 1e6 [list [list 3.75 470.0 0.0]]]
set record [lmap x $record {expr {$x + 0.1 * ([uniform] - 0.5)}}]
set white [spectrum::sndr $record 1e6 125e3]
set in_band [expr {0.05 ** 2 / 3.0 / 4.0}]
near "white noise level, a quarter in the band" [dict get $white noise_dbfs] [dbfs $in_band] 0.25
near "sndr tone and white noise" [dict get $white sndr_db] [expr {10.0 * log10($signal / $in_band)}] 0.25

# window leakage: a pure 470 Hz sine at -3 dBFS, off its bin (30.8), 65536 points at 1 MHz, 10 kHz
set pure [spectrum::sndr [sines $n 1e6 [list [list [expr {7.5 * 10 ** (-3 / 20.0)}] 470.0 0.3]]] 1e6 10e3]
report "pure off-bin sine above 120 dB" [expr {[dict get $pure sndr_db] > 120.0}] [dict get $pure sndr_db]
near "pure sine at -3 dBFS" [dict get $pure signal_dbfs] -3.0 0.001

report "sndr rejects a tone in the DC lobe" [catch {spectrum::sndr [sines 4096 1e6 {{3.75 2000.0 0}}] 1e6 10e3}] \
    "accepted"
report "sndr rejects a record with no tone" [catch {spectrum::sndr [lrepeat 4096 0.5] 1e6 10e3}] "accepted"
report "sndr rejects a length that is no power of two" [catch {spectrum::sndr [lrepeat 1000 0.5] 1e6 10e3}] \
    "accepted"
report "sndr rejects a band above fs/2" [catch {spectrum::sndr $record 1e6 600e3}] "accepted"
report "sndr rejects a level that is no number" [catch {spectrum::sndr [lreplace $record 9 9 x] 1e6 10e3}] \
    "accepted"

# a code file from a second-order error-feedback loop (noise transfer (1 - 1/z)^2) on the 4-bit
# levels, a -6 dBFS 470 Hz tone: with the quantization error white (1/12 LSB^2), the noise in
# 0..wb is (1 / 12 pi) (6 wb - 8 sin wb + sin 2 wb); the loop's error is only nearly white, and the
# shaped noise rests on the band's top bins, so the estimate holds within about 1.5 dB
set codes {}
set e1 0.0
set e2 0.0
foreach u [sines $n 1e6 [list [list 3.75 470.0 0.0]]] {
    set y [expr {$u - 2.0 * $e1 + $e2}]
    set code [expr {max(0, min(15, int(floor($y + 8.0))))}]
    set e2 $e1
    set e1 [expr {$code - 7.5 - $y}]
    lappend codes $code
}
set codes_file [file join $spectrum_scratch second_order.txt]
spit $codes_file "# thumod model codes\n# mode 0\n# fs_hz 1000000\n# vdd 1.8\n# samples $n\n[join $codes \n]\n"
set wb [expr {2.0 * $pi * 10e3 / 1e6}]
set shaped [expr {(6.0 * $wb - 8.0 * sin($wb) + sin(2.0 * $wb)) / (12.0 * $pi)}]
set figures [spectrum::sndr [spectrum::levels [dict get [spectrum::read_codes $codes_file] codes]] 1e6 10e3]
near "sndr second-order loop" [dict get $figures sndr_db] [expr {10.0 * log10($signal / $shaped)}] 1.5

# the command line prints the same figures, and fails on what it cannot measure
proc run_spectrum {arguments} {
    global root
    set status [catch {exec tclsh [file join $root meas spectrum.tcl] {*}$arguments 2>@1} output]
    return [list $status $output]
}
lassign [run_spectrum [list sndr $codes_file --band 10000]] status output
if {$status == 0 && [regexp {(?n)^sndr_db = (\S+)$} $output -> got]} {
    near "command line sndr_db" $got [dict get $figures sndr_db] 1e-4
} else {
    report "command line sndr_db" 0 "exit $status: $output"
}
foreach name {signal_dbfs noise_dbfs tone_hz mean_code} {
    report "command line prints $name" [regexp "(?n)^$name = \[-0-9.\]+$" $output] $output
}
foreach {case arguments} [list \
    "no band" [list sndr $codes_file] \
    "a band that is no number" [list sndr $codes_file --band wide] \
    "a missing file" [list sndr [file join $spectrum_cases no_such_file.txt] --band 10000] \
    "a garbled file" [list sndr [file join $spectrum_cases garbled_text.txt] --band 10000] \
    "an unknown option" [list sndr $codes_file --band 10000 --osr 50] \
    "an unknown command" [list snr $codes_file --band 10000]] {
    lassign [run_spectrum $arguments] status output
    report "command line rejects $case" [expr {$status == 1}] "exit $status: $output"
}

# reading a codes file
set good [spectrum::read_codes [file join $spectrum_cases good.txt]]
report "read_codes header" [expr {[dict get $good samples] == 16 && [dict get $good fs_hz] == 1000000
    && [dict get $good mode] == 0 && [dict get $good vdd] == 1.8}] $good
report "read_codes codes" [expr {[dict get $good codes] eq {7 8 9 10 6 15 0 7 8 8 7 12 3 7 8 9}}] $good
foreach file {truncated.txt extra_code.txt no_samples_header.txt garbled_text.txt garbled_real.txt
        garbled_negative.txt garbled_sixteen.txt garbled_empty_line.txt garbled_two_codes.txt no_such_file.txt} {
    report "read_codes rejects $file" [catch {spectrum::read_codes [file join $spectrum_cases $file]}] "accepted"
}

# mean code: codes 1 to 16 and 5 to 8 of the good file
near "mean_code of all" [spectrum::mean_code [dict get $good codes] 1 16] 7.75 1e-12
near "mean_code of 5 to 8" [spectrum::mean_code [dict get $good codes] 5 8] 7.0 1e-12
foreach {first last} {0 8 5 17 9 8 one 8} {
    report "mean_code rejects $first to $last" [catch {spectrum::mean_code [dict get $good codes] $first $last}] \
        "accepted"
}

# dynamic range: SNDR = A + 85 on the noise-limited part, compressed and overloaded near full scale,
# the lowest points above the line as a tone lost in noise reads
set sweep {{-90 2.0} {-80 6.5} {-70 15} {-60 25} {-50 35} {-40 45} {-30 55} {-20 65} {-10 74.2}
    {-6 77.5} {-3 79.0} {0 61.0}}
near "dr from a sweep" [spectrum::dr $sweep] 85.0 0.1
near "dr from a reversed sweep" [spectrum::dr [lreverse $sweep]] 85.0 0.1
near "dr from a shuffled sweep" [spectrum::dr [lmap i {5 11 0 3 8 1 10 2 7 4 9 6} {lindex $sweep $i}]] 85.0 0.1
report "dr rejects too few points" [catch {spectrum::dr {{-10 74.2} {-3 79.0} {0 61.0}}}] "accepted"
report "dr rejects one linear point" [catch {spectrum::dr {{-30 55} {-10 74.2} {-3 79.0} {0 61.0}}}] "accepted"
report "dr rejects a sweep with no noise floor" [catch {spectrum::dr {{-60 40} {-40 50} {-20 60} {-3 79}}}] \
    "accepted"
report "dr rejects a garbled pair" [catch {spectrum::dr {{-60 25} {-40 45} {-20} {-3 79}}}] "accepted"

# worst of a set: the same pick whichever order the values come in
foreach sense {min max} want {{ss_cold 76.2} {ff_hot 80.9}} {
    set forward [spectrum::worst {tt 78.5 ss_cold 76.2 ff_hot 80.9} $sense]
    set backward [spectrum::worst {ff_hot 80.9 ss_cold 76.2 tt 78.5} $sense]
    report "worst $sense" [expr {$forward eq $want && $backward eq $want}] "$forward / $backward"
}
report "worst rejects no values" [catch {spectrum::worst {} min}] "accepted"
report "worst rejects a value that is no number" [catch {spectrum::worst {tt 78.5 ss failed} min}] "accepted"
report "worst rejects a sense that is neither min nor max" [catch {spectrum::worst {tt 78.5} low}] "accepted"

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
