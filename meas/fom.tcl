#!/usr/bin/env tclsh
# Schreier figure of merit of each mode, FoM = SNDR + 10 log10(BW / P), SNDR in dB, BW in Hz, P in W:
#   tclsh meas/fom.tcl VALUES_CSV...
# Each VALUES_CSV is the spec/values.csv of a sign-off run (signoff run, or signoff sim of one bench);
# SNDR is the model's (rows sndr_fast, sndr_slow) and P the total power (rows power_fast, power_slow),
# both at the typical corner, where the specification states power. Prints fom_fast_db and fom_slow_db.

namespace eval fom {
    # each mode's band: OSR 50 at 1 MS/s and at 250 kS/s
    variable band_hz {fast 10000.0 slow 2500.0}
}

proc fom::schreier_db {sndr_db band_hz power_uw} {
    foreach {name value} [list SNDR $sndr_db band $band_hz power $power_uw] {
        if {![string is double -strict $value]} {
            error "$name is no number: \"$value\""
        }
    }
    if {$band_hz <= 0 || $power_uw <= 0} {
        error "band and power must be positive: $band_hz Hz, $power_uw uW"
    }
    return [expr {$sndr_db + 10.0 * log10($band_hz / ($power_uw * 1e-6))}]
}

# one line of CSV as its fields: a field in double quotes may hold commas, and "" in it stands for one quote;
# a quote left open fails
proc fom::split_csv {line} {
    set fields {}
    set field ""
    set quoted 0
    set length [string length $line]
    for {set i 0} {$i < $length} {incr i} {
        set c [string index $line $i]
        if {$quoted} {
            if {$c eq "\"" && [string index $line [expr {$i + 1}]] eq "\""} {
                append field "\""
                incr i
            } elseif {$c eq "\""} {
                set quoted 0
            } else {
                append field $c
            }
        } elseif {$c eq "\""} {
            set quoted 1
        } elseif {$c eq ","} {
            lappend fields $field
            set field ""
        } else {
            append field $c
        }
    }
    if {$quoted} {
        error "a quote left open in \"$line\""
    }
    lappend fields $field
    return $fields
}

# the rows' values at one corner from values.csv files (row,where,value,unit,netlist); a row given twice
# at that corner, or a line that is not five fields with a number, fails
proc fom::read_values {paths corner} {
    set values {}
    foreach path $paths {
        set channel [open $path r]
        set lines [split [string trim [read $channel]] \n]
        close $channel
        if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
            error "$path: not a values.csv (header \"[lindex $lines 0]\")"
        }
        foreach line [lrange $lines 1 end] {
            set fields [split_csv $line]
            lassign $fields row where value
            if {[llength $fields] != 5 || ![string is double -strict $value]} {
                error "$path: garbled line \"$line\""
            }
            if {$where ne $corner} {
                continue
            }
            if {[dict exists $values $row]} {
                error "$path: row $row at $corner given twice"
            }
            dict set values $row $value
        }
    }
    return $values
}

# each mode's FoM from the rows' values; a missing row fails
proc fom::modes {values} {
    variable band_hz
    set result {}
    foreach mode {fast slow} {
        foreach row [list sndr_$mode power_$mode] {
            if {![dict exists $values $row]} {
                error "no $row"
            }
        }
        dict set result $mode [schreier_db [dict get $values sndr_$mode] [dict get $band_hz $mode] \
            [dict get $values power_$mode]]
    }
    return $result
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1} {
        puts stderr "usage: tclsh meas/fom.tcl VALUES_CSV..."
        exit 1
    }
    if {[catch {fom::modes [fom::read_values $argv tt]} result]} {
        puts stderr "fom: $result"
        exit 1
    }
    foreach mode {fast slow} {
        puts [format "fom_%s_db = %.2f" $mode [dict get $result $mode]]
    }
}
