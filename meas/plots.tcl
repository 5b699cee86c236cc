#!/usr/bin/env tclsh
# The datasheet's plots from a sign-off run of the model and power benches, drawn by gnuplot:
#   tclsh meas/plots.tcl SPEC_FOLDER OUT_FOLDER LABEL [spectra|sweep|power...]
# SPEC_FOLDER is build/signoff/thumod/spec of the run, LABEL names the run in each title; the plots named
# after it are drawn alone (power alone from a run of the power bench by itself).

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas spectrum.tcl]
source [file join $root benches spice_run.tcl]

set corners {tt ss_cold ss_hot ff_hot}

proc gnuplot {script} {
    if {[catch {exec gnuplot << $script} message]} {
        error "gnuplot failed: $message"
    }
}

# output spectrum of each mode at -3 dBFS, typical corner; a point every few bins above 2 kHz keeps it small
proc spectra {spec out label} {
    set plots {}
    foreach mode {fast slow} {
        set codes [file join $spec model tt codes_${mode}_m3.txt]
        set data [spectrum::read_codes $codes]
        set fs [dict get $data fs_hz]
        set levels [spectrum::levels [dict get $data codes]]
        set figures [spectrum::sndr $levels $fs [expr {$fs / 100.0}] 470.0]
        set table [file join $out spectrum_$mode.dat]
        set lines {}
        set k 0
        foreach point [spectrum::spectrum_dbfs $levels $fs] {
            if {$k > 0 && ($k < 128 || $k % 8 == 0)} {
                lappend lines [join $point " "]
            }
            incr k
        }
        spit $table [join $lines \n]\n
        lappend plots $mode $table [expr {$fs / 100.0}] [dict get $figures sndr_db]
    }
    set script "set terminal pngcairo size 900,380 font ',9' noenhanced\nset output '[file join $out datasheet_spectrum.png]'\n"
    append script "set multiplot layout 1,2 title 'Output spectrum at -3 dBFS, 470 Hz, typical corner: model, $label'\n"
    append script "set logscale x\nset xlabel 'frequency (Hz)'\nset ylabel 'dBFS (7-term Blackman-Harris, 65536 points)'\n"
    append script "set yrange \[-180:10\]\nset grid\nunset key\n"
    foreach {mode table band sndr} $plots {
        append script "set arrow from $band,-180 to $band,10 nohead dt 2\n"
        append script [format "set title '%s mode: SNDR %.1f dB in %g kHz'\n" $mode $sndr [expr {$band / 1000.0}]]
        append script "plot '$table' using 1:2 with lines lw 1\nunset arrow\n"
    }
    append script "unset multiplot\n"
    gnuplot $script
    foreach {mode table band sndr} $plots {
        file delete $table
    }
}

# SNDR against input amplitude in fast mode, every corner, from the sweep lines of each run
proc sweep {spec out label} {
    global corners
    set plot {}
    foreach corner $corners {
        set log [file join $spec model $corner command.log]
        set lines {}
        foreach {- amplitude sndr} [regexp -all -inline -line {^sweep fast (\S+) dBFS: sndr (\S+) dB$} [slurp $log]] {
            lappend lines "$amplitude $sndr"
        }
        if {[llength $lines] < 2} {
            error "no amplitude sweep in $log"
        }
        set table [file join $out sweep_$corner.dat]
        spit $table [join $lines \n]\n
        lappend plot "'$table' using 1:2 with linespoints title '$corner'"
    }
    set script "set terminal pngcairo size 640,420 font ',9' noenhanced\nset output '[file join $out datasheet_sndr_amplitude.png]'\n"
    append script "set title 'SNDR against input, fast mode, 470 Hz, 10 kHz band: model, $label'\n"
    append script "set xlabel 'input (dBFS, 0 dBFS = 1.2 Vppd)'\nset ylabel 'SNDR (dB)'\nset grid\nset key left top\n"
    append script "set xrange \[-85:0\]\nset yrange \[-5:90\]\n"
    append script "plot [join $plot {, }], x + 81 dt 2 title 'DR 81 dB'\n"
    gnuplot $script
    foreach corner $corners {
        file delete [file join $out sweep_$corner.dat]
    }
}

# power by block in both modes at the typical corner, from the power bench's figures
proc power {spec out label} {
    set log [file join $spec power tt command.log]
    set blocks {ota1 ota2 bias_mirror ref_ladder comparator switch_rails bootstrap switch_drivers logic}
    set wanted {fast_uw slow_uw}
    foreach block $blocks {
        lappend wanted ${block}_fast_uw ${block}_slow_uw
    }
    set text [slurp $log]
    if {[catch {figures $text $wanted} found]} {
        error "$found in $log"
    }
    set lines {}
    foreach block $blocks {
        lappend lines "$block [dict get $found ${block}_fast_uw] [dict get $found ${block}_slow_uw]"
    }
    set table [file join $out power_blocks.dat]
    spit $table [join $lines \n]\n
    set script "set terminal pngcairo size 760,420 font ',9' noenhanced\nset output '[file join $out datasheet_power.png]'\n"
    append script "set title \"Power by block, typical corner, 1.8 V\\n$label\"\nset key center top\nset offsets 0, 0, graph 0.2, 0\n"
    append script "set style data histograms\nset style histogram clustered gap 1\nset style fill solid 0.8 border -1\n"
    append script "set boxwidth 0.9\nset grid ytics\nset ylabel 'power (uW)'\nset yrange \[0:*\]\nset xtics rotate by -30\n"
    append script [format "plot '%s' using 2:xtic(1) title 'fast mode, %.1f uW in all', '' using 3 title 'slow mode, %.1f uW in all'\n" \
        $table [dict get $found fast_uw] [dict get $found slow_uw]]
    gnuplot $script
    file delete $table
}

# every plot, or those named after the label
set plots {spectra sweep power}
lassign $argv spec out label
set chosen [lrange $argv 3 end]
if {[llength $argv] < 3 || [llength [lmap plot $chosen {if {$plot in $plots} continue else {set plot}}]] > 0} {
    puts stderr "usage: tclsh meas/plots.tcl SPEC_FOLDER OUT_FOLDER LABEL \[[join $plots |]...\]"
    exit 1
}
if {[llength $chosen] > 0} {
    set plots $chosen
}
if {[catch {foreach plot $plots {$plot $spec $out $label}} message]} {
    puts stderr "plots: $message"
    exit 1
}
