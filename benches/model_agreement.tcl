#!/usr/bin/env tclsh
# The model against the transistors on the fast DC run: +150 mV from reset, twelve conversions, the mean
# of codes 3 to 12 of each. The transistor deck (benches/model_agreement.sp) runs while the block benches
# give the model this corner's parameters; the model then runs without noise or mismatch, which the
# transient simulation has neither of.

set root [pwd]
source [file join $root benches spice_run.tcl]
source [file join $root benches model_params.tcl]
source [file join $root meas modulator_dc.tcl]
source [file join $root meas spectrum.tcl]
source [file join $root model run.tcl]

set input_v 0.150
set conversions 12

proc main {} {
    global root input_v conversions
    set folder [need SIGNOFF_DIR]
    set header [need SIGNOFF_HEADER]
    set netlist [need SIGNOFF_NETLIST]
    set vdd [need SIGNOFF_VDD]

    copy_assemblies $root $folder
    cd $folder
    # the reset is released at 2 us rather than the DC benches' 6 us: the ladder, charging the plates that
    # reset holds on vcm and vcmi, settles in about 6 us, within the four warm-up frames that follow (to
    # 6.4 us), before the first conversion (doc/design-notes/ci-runtime.md)
    set transistor [start $folder transistor [list ".include $header" ".include $netlist" \
        [model_params::body $root $folder model_agreement.sp {t_release 2u}]]]

    set parameters [model_params::measure $root $folder deterministic]
    model_params::write [file join $folder parameters.txt] $parameters
    set stimulus [dict create mode 0 amp_dbfs -120 freq_hz 0 dc_v $input_v samples $conversions skip 0 seed 1]
    set codes [model::run $root $parameters $stimulus [file join $folder codes_model.txt] \
        [file join $folder model.log] deterministic]
    set model_codes [dict get [spectrum::read_codes $codes] codes]
    set model_mean [spectrum::mean_code $model_codes 3 12]

    finish $transistor $folder transistor {ota1_cm_error_mv}
    set frames [modulator_dc::read_frames [file join $folder frames.txt] $vdd]
    set transistor_mean [modulator_dc::mean_code $frames]

    puts "transistor codes: [lmap frame $frames {dict get $frame code}]"
    puts "model codes: $model_codes"
    puts [format "transistor_mean_code = %.4f" $transistor_mean]
    puts [format "model_mean_code = %.4f" $model_mean]
    puts [format "mean_code_error_lsb = %.4f" [expr {abs($model_mean - $transistor_mean)}]]
}

if {[catch main message]} {
    puts stderr "model_agreement: $message"
    exit 1
}
