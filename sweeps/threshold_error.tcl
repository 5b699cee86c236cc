#!/usr/bin/env tclsh
# What the SAR thresholds' errors cost in SNDR: the model with the parameters of one `model` run, its 15
# thresholds (threshold_lsb_*) set to the ideal levels, to the measured ones, and to twice the measured
# error, each mode at 470 Hz and -3 dBFS. Outside CI (make threshold-study); recorded in
# doc/design-notes/threshold-error-cost.md.
#
#   tclsh sweeps/threshold_error.tcl PARAMETERS.txt OUT_FOLDER [SCALE ...]
#
# PARAMETERS.txt is the parameters.txt that the model bench writes in its run folder; each SCALE (default
# 0 1 2) multiplies every threshold's error against its ideal level t.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root meas spectrum.tcl]
source [file join $root model run.tcl]

# name -> value from a parameters file; a line that is not "name number" fails
proc read_parameters {path} {
    set parameters [dict create]
    set channel [open $path r]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            close $channel
            error "$path: unreadable line: $line"
        }
        dict set parameters {*}$line
    }
    close $channel
    return $parameters
}

# the model's name of the threshold at ideal level t (in LSB, -7 to 7)
proc threshold_name {t} {
    return [expr {$t < 0 ? "threshold_lsb_m[expr {-$t}]" : $t > 0 ? "threshold_lsb_p$t" : "threshold_lsb_0"}]
}

# the parameters with every threshold's error against its ideal level t multiplied by scale
proc scale_thresholds {parameters scale} {
    for {set t -7} {$t <= 7} {incr t} {
        set name [threshold_name $t]
        if {![dict exists $parameters $name]} {
            error "no $name in the parameters"
        }
        set measured [dict get $parameters $name]
        dict set parameters $name [expr {$t + $scale * ($measured - $t)}]
    }
    return $parameters
}

proc main {argv} {
    global root
    lassign $argv path folder
    set scales [lrange $argv 2 end]
    if {$folder eq ""} {
        error "usage: tclsh sweeps/threshold_error.tcl PARAMETERS.txt OUT_FOLDER \[SCALE ...\]"
    }
    if {$scales eq ""} {
        set scales {0 1 2}
    }
    file mkdir $folder
    set parameters [read_parameters $path]
    foreach scale $scales {
        set worst 0.0
        set scaled [scale_thresholds $parameters $scale]
        for {set t -7} {$t <= 7} {incr t} {
            set worst [expr {max($worst, abs([dict get $scaled [threshold_name $t]] - $t))}]
        }
        foreach mode {0 1} name {fast slow} {
            set stimulus [dict create mode $mode amp_dbfs -3 freq_hz 470.0 dc_v 0 samples 65536 skip 256 seed 1]
            set codes [model::run $root $scaled $stimulus [file join $folder codes_${name}_x$scale.txt] \
                [file join $folder codes_${name}_x$scale.log]]
            set data [spectrum::read_codes $codes]
            set result [spectrum::sndr [spectrum::levels [dict get $data codes]] [dict get $data fs_hz] \
                [expr {[dict get $data fs_hz] / 100.0}] 470.0]
            puts [format "error x%s (worst %.3f LSB): sndr_%s_db = %.2f" $scale $worst $name [dict get $result sndr_db]]
        }
    }
}

if {[catch {main $argv} message]} {
    puts stderr "threshold_error: $message"
    exit 1
}
