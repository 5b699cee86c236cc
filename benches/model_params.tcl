#!/usr/bin/env tclsh
# The real-number model's parameters at one corner, from the block benches run here and now.
#
#   tclsh benches/model_params.tcl [full|deterministic]   inside a signoff command bench: prints every
#                                                          parameter as "name = value" and writes them
#                                                          to $SIGNOFF_DIR/model_params.txt
#
# The model's command benches source this file and call model_params::measure $root $folder $set, then
# model_params::write. Each deck is built in the run folder as a title, .include $SIGNOFF_HEADER,
# .include $SIGNOFF_NETLIST, the mismatch switch and seed where the deck wants one sample, the .param
# overrides, then the bench deck's own body (its defaults of the overridden parameters replaced, its
# relative includes made absolute). Up to two decks run at a time. Every figure is read strictly: a
# missing or non-numeric one, an ngspice error, "Timestep too small" or an aborted run fails the call.
#
# set full: everything, for SNDR. set deterministic: no noise and no mismatch, for the comparison with
# the transistor DC run: the OTAs' gain, crossover, offset and slew in fast mode, the quantizer's
# thresholds and gain.

source [file join [file dirname [info script]] spice_run.tcl]

namespace eval model_params {
    # the mismatch decks' one sample: the kit's mismatch on, and a fixed seed
    variable mismatch {".param MC_MM_SWITCH=1" ".option seed=1"}
    variable thresholds {m7 m6 m5 m4 m3 m2 m1 0 p1 p2 p3 p4 p5 p6 p7}
    variable spots {1 1hz 100 100hz 1e3 1khz 1e4 10khz 1e5 100khz 1e6 1mhz}
}

# a bench deck's body for the run folder: its title line dropped, the defaults of the overridden
# parameters on its .param lines replaced, the assemblies taken from the run folder's copies, and any
# other relative include (a shared .inc of benches/) written in whole, since the includes inside it
# name the assemblies relative to benches/
proc model_params::body {root folder deck overrides {title 1}} {
    set lines [split [slurp [file join $root benches $deck]] \n]
    if {$title} {
        set lines [lrange $lines 1 end]
    }
    set out {}
    foreach line $lines {
        if {[regexp -nocase {^\s*\.param\M} $line]} {
            dict for {name value} $overrides {
                regsub -all -nocase "(\\m$name\\s*=\\s*)\[^\\s\]+" $line "\\1$value" line
            }
        } elseif {[regexp -nocase {^(\s*\.inc(?:lude)?\s+)(\S+)(.*)$} $line -> head path tail]
                  && [file pathtype $path] eq "relative"} {
            if {[string match ../spice/* $path]} {
                set line "$head[file join $folder spice [file tail $path]]$tail"
            } else {
                set line [body $root $folder $path $overrides 0]
            }
        }
        lappend out $line
    }
    return [join $out \n]
}

# one job for run_batch: {name lines wanted}
proc model_params::job {root folder name deck overrides wanted {sample 0}} {
    variable mismatch
    set lines [list ".include [need SIGNOFF_HEADER]" ".include [need SIGNOFF_NETLIST]"]
    if {$sample} {
        lappend lines {*}$mismatch
    }
    dict for {param value} $overrides {
        lappend lines ".param $param=$value"
    }
    lappend lines [body $root $folder $deck $overrides]
    return [list $name $lines $wanted]
}

# a deck's two jobs, fast (mode 0) and slow (mode 1); in each wanted figure, %s stands for the slow
# mode's suffix where the deck prints one
proc model_params::both_modes {root folder name deck wanted {modes {0 1}}} {
    set jobs {}
    foreach {mode suffix} {0 {} 1 _slow} {
        if {$mode ni $modes} {
            continue
        }
        set figures {}
        foreach figure $wanted {
            lappend figures [string map [list %s $suffix] $figure]
        }
        lappend jobs [job $root $folder ${name}_$mode $deck [list mode $mode] $figures]
    }
    return $jobs
}

# the decks of a set, longest first so that the two slots finish together
proc model_params::jobs {root folder set} {
    variable thresholds
    variable spots
    set spot_names {}
    foreach {f label} $spots {
        lappend spot_names spot_${label}_nv
    }
    set levels [list gain_mv_per_lsb]
    foreach t $thresholds {
        lappend levels threshold_lsb_$t
    }
    set ac {gain%s_db loop_crossover%s_mhz offset%s_mv}
    set full [expr {$set eq "full"}]
    # the comparison with the transistors runs in fast mode alone
    set modes [expr {$full ? {0 1} : {0}}]
    set jobs [list [job $root $folder quantizer_levels quantizer_levels.sp {mode 0} $levels]]
    lappend jobs {*}[both_modes $root $folder ota1_ac ota1_ac.sp $ac $modes]
    if {$full} {
        lappend jobs {*}[both_modes $root $folder ota1_noise ota1_noise.sp [list inband_uv sampled_uv {*}$spot_names]]
        lappend jobs [job $root $folder comparator_offset comparator_offset.sp {mode 0} offset_mv 1]
    }
    lappend jobs {*}[both_modes $root $folder ota_slew ota_slew.sp {ota1_slew_v_us ota2_slew_v_us} $modes]
    lappend jobs {*}[both_modes $root $folder ota2_ac ota2_ac.sp $ac $modes]
    if {$full} {
        lappend jobs {*}[both_modes $root $folder ota2_noise ota2_noise.sp [list inband_uv {*}$spot_names]]
        lappend jobs [job $root $folder comparator_noise comparator_noise.sp {mode 0} comparator_noise_uv]
        lappend jobs [job $root $folder sampling_noise sampling_noise.sp {mode 0} sample_noise_uv]
        set units {adder_u_error_pct adder_x1_error_pct adder_x2_error_pct}
        for {set k 1} {$k <= 15} {incr k} {
            lappend units dac_unit_error_pct_$k
        }
        lappend jobs [job $root $folder unit_caps_sample unit_caps_sample.sp {} $units 1]
    }
    return $jobs
}

# White floor W and the 1/f part's density at 1 Hz, F (both nV/sqrt(Hz)), of S(f) = W^2 + F^2/f fitted
# to spot densities {f density ...}: least squares on the relative error of S at each spot, so that
# each spot counts alike across the decades; where the best fit would make W^2 or F^2 negative, that
# term is zero and the other is fitted alone. The spots are 1 Hz to 1 MHz a decade apart, as the noise
# decks print them. The kit's flicker noise falls slower than 1/f (47 times in power from 1 Hz to
# 100 Hz for ota1 at tt), so the fit's in-band integral reads about 20 % under the deck's inband_uv
# (ota1 fast at tt: 14.2 against 17.7 uV at U); the model is given both.
proc model_params::fit_noise {spots} {
    set saa 0.0; set sab 0.0; set sbb 0.0; set sa 0.0; set sb 0.0
    foreach {f density} $spots {
        if {![string is double -strict $density] || $density <= 0 || $f <= 0} {
            error "noise fit: spot $density at $f Hz"
        }
        # row of the relative error: (W^2 a + F^2 b) - 1, a = 1/S, b = 1/(f S)
        set s [expr {double($density) * $density}]
        set a [expr {1.0 / $s}]
        set b [expr {1.0 / ($f * $s)}]
        set saa [expr {$saa + $a * $a}]
        set sab [expr {$sab + $a * $b}]
        set sbb [expr {$sbb + $b * $b}]
        set sa [expr {$sa + $a}]
        set sb [expr {$sb + $b}]
    }
    set det [expr {$saa * $sbb - $sab * $sab}]
    if {$det > 0} {
        set w2 [expr {($sa * $sbb - $sb * $sab) / $det}]
        set f2 [expr {($sb * $saa - $sa * $sab) / $det}]
    } else {
        set w2 -1
        set f2 -1
    }
    if {$w2 < 0 || $f2 < 0} {
        # the better of the two one-term fits
        set cost_w 0.0
        set cost_f 0.0
        set w2_only [expr {$sa / $saa}]
        set f2_only [expr {$sb / $sbb}]
        foreach {f density} $spots {
            set s [expr {double($density) * $density}]
            set cost_w [expr {$cost_w + ($w2_only / $s - 1) ** 2}]
            set cost_f [expr {$cost_f + ($f2_only / ($f * $s) - 1) ** 2}]
        }
        if {$cost_w <= $cost_f} {
            set w2 $w2_only
            set f2 0.0
        } else {
            set w2 0.0
            set f2 $f2_only
        }
    }
    return [list [expr {sqrt($w2)}] [expr {sqrt($f2)}]]
}

proc model_params::spot_list {figures} {
    variable spots
    set list {}
    foreach {f label} $spots {
        lappend list $f [dict get $figures spot_${label}_nv]
    }
    return $list
}

# runs the decks of a set at this corner and returns the parameters, name -> value
proc model_params::measure {root folder set} {
    variable thresholds
    if {$set ni {full deterministic}} {
        error "set must be full or deterministic, not $set"
    }
    set vdd [need SIGNOFF_VDD]
    if {![string is double -strict $vdd]} {
        error "SIGNOFF_VDD is $vdd"
    }
    copy_assemblies $root $folder
    set run [run_batch $folder [jobs $root $folder $set] 2]

    set p [dict create vdd $vdd]
    foreach {mode suffix name} {0 {} fast 1 _slow slow} {
        if {$set eq "deterministic" && $mode == 1} {
            continue
        }
        foreach ota {ota1 ota2} {
            set ac [dict get $run ${ota}_ac_$mode]
            dict set p ${ota}_gain_db_$name [dict get $ac gain${suffix}_db]
            dict set p ${ota}_crossover_mhz_$name [dict get $ac loop_crossover${suffix}_mhz]
            # X2's drift a frame in ota2_ac: with no DAC and a symmetric circuit it is 0 at print precision
            dict set p ${ota}_offset_mv_$name [dict get $ac offset${suffix}_mv]
            dict set p ${ota}_slew_v_us_$name [dict get $run ota_slew_$mode ${ota}_slew_v_us]
        }
    }
    set levels [dict get $run quantizer_levels]
    dict set p gain_mv_per_lsb [dict get $levels gain_mv_per_lsb]
    foreach t $thresholds {
        dict set p threshold_lsb_$t [dict get $levels threshold_lsb_$t]
    }
    if {$set eq "deterministic"} {
        return $p
    }

    foreach {mode name} {0 fast 1 slow} {
        foreach ota {ota1 ota2} {
            set noise [dict get $run ${ota}_noise_$mode]
            lassign [fit_noise [spot_list $noise]] white flicker
            dict set p ${ota}_noise_white_nv_$name $white
            dict set p ${ota}_noise_flicker_nv_$name $flicker
            dict set p ${ota}_inband_uv_$name [dict get $noise inband_uv]
        }
        dict set p ota1_sampled_uv_$name [dict get $run ota1_noise_$mode sampled_uv]
    }
    dict set p sample_noise_uv [dict get $run sampling_noise sample_noise_uv]
    dict set p comparator_offset_mv [dict get $run comparator_offset offset_mv]
    dict set p comparator_noise_uv [dict get $run comparator_noise comparator_noise_uv]
    dict for {figure value} [dict get $run unit_caps_sample] {
        dict set p $figure $value
    }
    return $p
}

# one "name value" line a parameter
proc model_params::write {path params} {
    set lines [list "# thumod model parameters, corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : {unknown}}]"]
    dict for {name value} $params {
        lappend lines "$name $value"
    }
    spit $path "[join $lines \n]\n"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set set [expr {$argc ? [lindex $argv 0] : "full"}]
    if {$argc > 1 || $set ni {full deterministic}} {
        puts stderr "usage: tclsh benches/model_params.tcl \[full|deterministic\]"
        exit 1
    }
    if {[catch {
        set folder [need SIGNOFF_DIR]
        set params [model_params::measure [pwd] $folder $set]
        model_params::write [file join $folder model_params.txt] $params
    } message]} {
        puts stderr "model_params: $message"
        exit 1
    }
    dict for {name value} $params {
        puts "$name = $value"
    }
}
