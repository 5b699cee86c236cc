#!/usr/bin/env tclsh
# SNDR in each mode and DR in fast mode at this corner: the block benches give the model its parameters,
# then the model runs a 470 Hz tone at -3 dBFS in each mode and an amplitude sweep in fast mode.

set root [pwd]
source [file join $root benches model_params.tcl]
source [file join $root meas spectrum.tcl]
source [file join $root model run.tcl]

set record 65536
set settle 256
set tone_hz 470.0
set sweep_dbfs {-80 -70 -60 -50 -40 -30 -20 -10 -6 -3 -1}

# one tone through the model: the codes file and its in-band figures
proc tone {root folder parameters mode amp_dbfs {flags {}}} {
    global record settle tone_hz
    set name [format "codes_%s_%s" [lindex {fast slow} $mode] [string map {- m . p} $amp_dbfs]]
    if {$flags ne ""} {
        append name _[join $flags _]
    }
    set stimulus [dict create mode $mode amp_dbfs $amp_dbfs freq_hz $tone_hz dc_v 0 samples $record \
        skip $settle seed 1]
    set codes [model::run $root $parameters $stimulus [file join $folder $name.txt] \
        [file join $folder $name.log] $flags]
    set data [spectrum::read_codes $codes]
    set levels [spectrum::levels [dict get $data codes]]
    return [spectrum::sndr $levels [dict get $data fs_hz] [expr {[dict get $data fs_hz] / 100.0}] $tone_hz]
}

# the in-band noise at U, term by term as the benches estimate it from .noise, against what the model
# shows: all in uV rms, both sides, at this corner
proc noise_budget {parameters name result ideal} {
    set osr 50.0
    set lsb [expr {0.080 * [dict get $parameters vdd] / 1.8}]
    set full [expr {(7.5 * $lsb) ** 2 / 2.0}]
    set terms [dict create \
        ktc [expr {[dict get $parameters sample_noise_uv] / sqrt($osr)}] \
        folded [dict get $parameters ota1_sampled_uv_$name] \
        ota1 [dict get $parameters ota1_inband_uv_$name] \
        ota2 [dict get $parameters ota2_inband_uv_$name] \
        quantization [expr {1e6 * sqrt($full * 10.0 ** ([dict get $ideal noise_dbfs] / 10.0))}]]
    set sum 0.0
    dict for {term uv} $terms {
        puts [format "noise_%s_%s_uv = %.3f" $name $term $uv]
        set sum [expr {$sum + $uv * $uv}]
    }
    puts [format "noise_%s_sum_uv = %.3f" $name [expr {sqrt($sum)}]]
    puts [format "noise_%s_model_uv = %.3f" $name [expr {1e6 * sqrt($full * 10.0 ** ([dict get $result noise_dbfs] / 10.0))}]]
}

proc main {} {
    global root sweep_dbfs
    set folder [need SIGNOFF_DIR]
    need SIGNOFF_HEADER
    need SIGNOFF_NETLIST

    set parameters [model_params::measure $root $folder full]
    model_params::write [file join $folder parameters.txt] $parameters

    foreach mode {0 1} name {fast slow} {
        set result($name) [tone $root $folder $parameters $mode -3]
        puts [format "sndr_%s_db = %.2f" $name [dict get $result($name) sndr_db]]
        puts [format "signal_%s_dbfs = %.2f" $name [dict get $result($name) signal_dbfs]]
        # quantization alone: the same tone through the ideal loop at this supply
        set ideal [tone $root $folder [dict create vdd [dict get $parameters vdd]] $mode -3 ideal]
        puts [format "sqnr_ideal_%s_db = %.2f" $name [dict get $ideal sndr_db]]
        noise_budget $parameters $name $result($name) $ideal
    }

    set sweep {}
    foreach amp_dbfs $sweep_dbfs {
        if {$amp_dbfs == -3} {
            set result_sweep $result(fast)
        } else {
            set result_sweep [tone $root $folder $parameters 0 $amp_dbfs]
        }
        set sndr_db [dict get $result_sweep sndr_db]
        puts [format "sweep fast %s dBFS: sndr %.2f dB" $amp_dbfs $sndr_db]
        lappend sweep [list $amp_dbfs $sndr_db]
    }
    puts [format "dr_fast_db = %.2f" [spectrum::dr $sweep]]
}

if {[catch main message]} {
    puts stderr "model: $message"
    exit 1
}
