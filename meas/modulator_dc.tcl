#!/usr/bin/env tclsh
# DC figures of a whole-modulator run, from the frame table that its deck writes.
#
# usage: tclsh meas/modulator_dc.tcl INPUT_V [--step STEP_V] [FRAMES_FILE]
# FRAMES_FILE defaults to $SIGNOFF_DIR/frames.txt; the supply comes from SIGNOFF_VDD.
# Conversions 1 to 12 are judged against INPUT_V. With --step, the input stepped to STEP_V after
# conversion 12 (and may step again later), and the conversions after it are judged again under names that begin with large_
# (at least large_codes of them); each of their loop checks starts from conversion 12.
# Each row of the table is one conversion after warm-up:
#   frame t_valid b3 b2 b1 b0 u x1 x2
# with the code bits as output voltages and U, X1, X2 as differential volts taken
# at the end of the frame's sampling phase.

namespace eval modulator_dc {
    variable nominal_lsb 0.080
    variable nominal_vdd 1.8
    variable full_scale 1.2
    variable first_code 3
    variable last_code 12
    variable large_codes 8
}

proc modulator_dc::read_frames {path vdd} {
    if {![file readable $path]} {
        error "no frame table at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set frames {}
    set expected 1
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 9} {
            error "frame row with [llength $fields] fields, not 9: $line"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "frame row with a field that is no number: $line"
            }
        }
        lassign $fields frame time b3 b2 b1 b0 u x1 x2
        if {$frame != $expected} {
            error "frame $frame where frame $expected was expected"
        }
        incr expected
        set code 0
        foreach bit [list $b3 $b2 $b1 $b0] {
            set code [expr {2 * $code + [bit_level $bit $vdd]}]
        }
        lappend frames [dict create frame $frame time $time code $code u $u x1 $x1 x2 $x2]
    }
    variable last_code
    if {[llength $frames] < $last_code} {
        error "only [llength $frames] conversions in $path, $last_code needed"
    }
    return $frames
}

# a code bit between 30 % and 70 % of the supply is still switching
proc modulator_dc::bit_level {volts vdd} {
    if {$volts < 0.3 * $vdd} {
        return 0
    }
    if {$volts > 0.7 * $vdd} {
        return 1
    }
    error "code bit at $volts V, between the logic levels of a $vdd V supply"
}

proc modulator_dc::mean_code {frames} {
    variable first_code
    variable last_code
    set sum 0.0
    foreach frame [lrange $frames [expr {$first_code - 1}] [expr {$last_code - 1}]] {
        set sum [expr {$sum + [dict get $frame code]}]
    }
    return [expr {$sum / ($last_code - $first_code + 1)}]
}

# signed, in % of the nominal full scale: the ratiometric part counts as error
proc modulator_dc::error_pct_fs {mean input} {
    variable nominal_lsb
    variable full_scale
    set level [expr {($mean - 7.5) * $nominal_lsb}]
    return [expr {100.0 * ($level - $input) / $full_scale}]
}

proc modulator_dc::lsb {vdd} {
    variable nominal_lsb
    variable nominal_vdd
    return [expr {$nominal_lsb * $vdd / $nominal_vdd}]
}

# distance of Y = U + 2 X1 + X2 outside its code's decision interval, in LSB
proc modulator_dc::code_error_lsb {frames vdd} {
    set lsb [lsb $vdd]
    set worst 0.0
    foreach frame $frames {
        set y [expr {[dict get $frame u] + 2.0 * [dict get $frame x1] + [dict get $frame x2]}]
        set code [dict get $frame code]
        set below [expr {$code == 0 ? -1e9 : ($code - 8) * $lsb}]
        set above [expr {$code == 15 ? 1e9 : ($code - 7) * $lsb}]
        set miss [expr {max(0.0, $below - $y, $y - $above) / $lsb}]
        set worst [expr {max($worst, $miss)}]
    }
    return $worst
}

# worst departure of X1 from X1 + U - V over one frame, in mV
proc modulator_dc::x1_step_error_mv {frames vdd} {
    set lsb [lsb $vdd]
    set worst 0.0
    foreach now [lrange $frames 0 end-1] next [lrange $frames 1 end] {
        set feedback [expr {([dict get $now code] - 7.5) * $lsb}]
        set expected [expr {[dict get $now u] - $feedback}]
        set step [expr {[dict get $next x1] - [dict get $now x1]}]
        set worst [expr {max($worst, abs($step - $expected))}]
    }
    return [expr {1000.0 * $worst}]
}

# worst departure of X2 from X2 + X1 over one frame, in mV
proc modulator_dc::x2_step_error_mv {frames} {
    set worst 0.0
    foreach now [lrange $frames 0 end-1] next [lrange $frames 1 end] {
        set step [expr {[dict get $next x2] - [dict get $now x2]}]
        set worst [expr {max($worst, abs($step - [dict get $now x1]))}]
    }
    return [expr {1000.0 * $worst}]
}

# the conversions judged against the first input, and those after the step (from the last of the first)
proc modulator_dc::segments {frames} {
    variable last_code
    variable large_codes
    set first [lrange $frames 0 [expr {$last_code - 1}]]
    set after [lrange $frames [expr {$last_code - 1}] end]
    if {[llength $after] - 1 < $large_codes} {
        error "only [expr {[llength $after] - 1}] conversions after the step, $large_codes needed"
    }
    return [list $first $after]
}

proc modulator_dc::usage {} {
    error "usage: modulator_dc.tcl INPUT_V \[--step STEP_V\] \[FRAMES_FILE\]"
}

proc modulator_dc::main {arguments} {
    global env
    set step {}
    if {[lindex $arguments 1] eq "--step"} {
        set step [lindex $arguments 2]
        if {![string is double -strict $step]} {
            usage
        }
        set arguments [lreplace $arguments 1 2]
    }
    if {[llength $arguments] < 1 || [llength $arguments] > 2 || ![string is double -strict [lindex $arguments 0]]} {
        usage
    }
    if {![info exists env(SIGNOFF_VDD)] || ![string is double -strict $env(SIGNOFF_VDD)]} {
        error "SIGNOFF_VDD is not set to the supply"
    }
    set vdd $env(SIGNOFF_VDD)
    set input [lindex $arguments 0]
    if {[llength $arguments] == 2} {
        set path [lindex $arguments 1]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set path [file join $env(SIGNOFF_DIR) frames.txt]
    } else {
        error "no frame table named and SIGNOFF_DIR is not set"
    }

    set frames [read_frames $path $vdd]
    if {$step ne ""} {
        lassign [segments $frames] frames after
    }
    set mean [mean_code $frames]
    set error [error_pct_fs $mean $input]
    puts "conversion codes: [lmap frame $frames {dict get $frame code}]"
    puts [format "mean_code = %.4f" $mean]
    puts [format "error_signed_pct_fs = %.4f" $error]
    puts [format "error_pct_fs = %.4f" [expr {abs($error)}]]
    puts [format "code_error_lsb = %.4f" [code_error_lsb $frames $vdd]]
    puts [format "x1_step_error_mv = %.4f" [x1_step_error_mv $frames $vdd]]
    puts [format "x2_step_error_mv = %.4f" [x2_step_error_mv $frames]]
    if {$step ne ""} {
        # the conversion before the step is only the start of the first step check
        set codes [lrange $after 1 end]
        set sum 0.0
        foreach frame $codes {
            set sum [expr {$sum + [dict get $frame code]}]
        }
        puts "codes after conversion 12, the first step to $step V: [lmap frame $codes {dict get $frame code}]"
        puts [format "large_mean_code = %.4f" [expr {$sum / [llength $codes]}]]
        puts [format "large_code_error_lsb = %.4f" [code_error_lsb $codes $vdd]]
        puts [format "large_x1_step_error_mv = %.4f" [x1_step_error_mv $after $vdd]]
        puts [format "large_x2_step_error_mv = %.4f" [x2_step_error_mv $after]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {modulator_dc::main $argv} message]} {
        puts stderr "modulator_dc: $message"
        exit 1
    }
}
