# Runs the Verilator model: a parameter dict from the corner benches becomes plusargs, and each run writes a
# codes file (format in meas/spectrum.tcl).

namespace eval model {}

proc model::binary {root} {
    set path [file join $root build model obj thumod_model]
    if {![file executable $path]} {
        error "no $path: run make model"
    }
    return $path
}

# parameters: dict name -> value from the benches; stimulus: dict of mode, amp_dbfs, freq_hz, dc_v, samples,
# skip, seed; flags: ideal, deterministic or nothing
proc model::run {root parameters stimulus codes log {flags {}}} {
    set arguments {}
    dict for {name value} [dict merge $parameters $stimulus] {
        if {![string is double -strict $value]} {
            error "model parameter $name is not a number: $value"
        }
        lappend arguments +$name=$value
    }
    foreach flag $flags {
        lappend arguments +$flag
    }
    lappend arguments +codes=$codes
    file delete $codes
    if {[catch {exec [binary $root] {*}$arguments >& $log} message]} {
        error "the model failed: $message; see $log"
    }
    if {![file exists $codes]} {
        error "the model wrote no $codes; see $log"
    }
    return $codes
}
