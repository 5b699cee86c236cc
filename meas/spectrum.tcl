#!/usr/bin/env tclsh
# Spectrum figures of a modulator's code record: SNDR, signal and noise levels, dynamic range,
# mean code and the worst of a set of corners.
#
# usage: tclsh meas/spectrum.tcl sndr CODES_FILE --band HZ [--fs HZ]
# prints name = number lines; the sample rate comes from the file's fs_hz header unless --fs is given.
#
# Codes file (written by the model): header lines "# key value" (samples required, fs_hz, mode,
# vdd, ...), then exactly `samples` lines of one code 0..15 each. Code k stands for the level
# (k - 7.5) LSB; 0 dBFS is a sine of 7.5 LSB peak.
#
# Powers are one-sided, in LSB^2, so that a sine of peak A reads A^2/2 however it is windowed:
# bin k holds 2 |X(k)|^2 / ((sum w)^2 ENBW), the windowed periodogram divided by the window's
# noise bandwidth ENBW = N sum w^2 / (sum w)^2 in bins. A tone's power is the sum over its main
# lobe; white noise of variance s^2 reads s^2 * 2 / N a bin.

namespace eval spectrum {
    # 7-term Blackman-Harris, the minimum-sidelobe cosine sum (Albrecht, "A family of cosine-sum
    # windows for high-resolution measurements", ICASSP 2001): highest sidelobe -180 dB, first zero
    # 7 bins from the tone, noise bandwidth 2.63 bins. With the 4-term Blackman-Harris (-92 dB) the
    # leakage test's pure 470 Hz sine reads 94 dB, only 14 dB clear of an 80 dB record; with this
    # one it reads 165 dB.
    variable terms {
        0.27105140069342 0.43329793923448 0.21812299954311 0.06592544638803
        0.01081174209837 0.00077658482522 0.00001388721735
    }
    # bins each side of a tone's peak bin that are its power: the lobe's first zero is 7 bins from
    # the tone, and the peak bin is within half a bin of it, so every bin further out is at least
    # 7.5 bins off, in the sidelobes (6.5 bins off, the skirt is still at -119 dB). DC sits exactly
    # on bin 0, where this window puts all of it in bins 0 to 6.
    variable lobe 7
    # a sine of this peak, in LSB, is 0 dBFS
    variable full_scale_lsb 7.5
    # the dynamic range is read from points at least this far (dB) above 0 dB SNDR and below the
    # peak SNDR, and the line through them may depart this much from a slope of one
    variable dr_floor_db 10.0
    variable dr_margin_db 10.0
    variable dr_slope_tolerance 0.1
    # windows already made, by length
    variable windows
    array set windows {}
}

# --- reading a codes file ---------------------------------------------------------------------

proc spectrum::read_codes {path} {
    if {![file readable $path]} {
        error "no codes file at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines [split $text "\n"]
    # the file ends with a newline (or a few); an empty line before the last code is garbled
    while {[llength $lines] > 0 && [string trim [lindex $lines end]] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    set result [dict create]
    set codes {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {[string index $line 0] eq "#"} {
            if {[llength $codes] > 0} {
                error "header line $number after the first code in $path: $line"
            }
            # "# key value" is a header entry; a line of another shape (the title) is a comment
            if {[regexp {^#\s*([A-Za-z_][A-Za-z0-9_]*)\s+(\S+)$} $line -> key value]} {
                if {[dict exists $result $key]} {
                    error "header $key given twice in $path"
                }
                dict set result $key $value
            }
            continue
        }
        if {![regexp {^[0-9]+$} $line] || [scan $line %d code] != 1 || $code > 15} {
            error "line $number of $path is no code 0..15: \"$line\""
        }
        lappend codes $code
    }
    if {![dict exists $result samples]} {
        error "no samples header in $path"
    }
    set samples [dict get $result samples]
    if {![regexp {^[0-9]+$} $samples] || [scan $samples %d samples] != 1 || $samples < 1} {
        error "samples header of $path is no positive count: $samples"
    }
    if {[llength $codes] != $samples} {
        error "[llength $codes] codes in $path, its header says $samples"
    }
    dict set result samples $samples
    dict set result codes $codes
    return $result
}

# code k is the level (k - 7.5) LSB
proc spectrum::levels {codes} {
    return [lmap code $codes {expr {$code - 7.5}}]
}

# --- transform and window ---------------------------------------------------------------------

# radix-2 decimation-in-time FFT: X(k) = sum x(n) exp(-j 2 pi k n / N), inputs in bit-reversed
# order, then log2 N stages of butterflies in place
proc spectrum::fft {re im} {
    set n [llength $re]
    if {[llength $im] != $n} {
        error "fft: $n real parts and [llength $im] imaginary parts"
    }
    if {$n < 1 || ($n & ($n - 1)) != 0} {
        error "fft: length $n is no power of two"
    }
    set reversed {0}
    for {set size 1} {$size < $n} {incr size $size} {
        set reversed [concat [lmap r $reversed {expr {2 * $r}}] [lmap r $reversed {expr {2 * $r + 1}}]]
    }
    set xr [lmap r $reversed {lindex $re $r}]
    set xi [lmap r $reversed {lindex $im $r}]

    # twiddles exp(-j 2 pi k / N), each from its own cos and sin
    set pi [expr {acos(-1.0)}]
    set cosine {}
    set sine {}
    for {set k 0} {$k < $n / 2} {incr k} {
        lappend cosine [expr {cos(2.0 * $pi * $k / $n)}]
        lappend sine [expr {-sin(2.0 * $pi * $k / $n)}]
    }
    for {set size 2} {$size <= $n} {incr size $size} {
        set half [expr {$size / 2}]
        set stride [expr {$n / $size}]
        for {set k 0} {$k < $half} {incr k} {
            set wr [lindex $cosine [expr {$k * $stride}]]
            set wi [lindex $sine [expr {$k * $stride}]]
            for {set a $k} {$a < $n} {incr a $size} {
                set b [expr {$a + $half}]
                set br [lindex $xr $b]
                set bi [lindex $xi $b]
                set tr [expr {$wr * $br - $wi * $bi}]
                set ti [expr {$wr * $bi + $wi * $br}]
                set ar [lindex $xr $a]
                set ai [lindex $xi $a]
                lset xr $b [expr {$ar - $tr}]
                lset xi $b [expr {$ai - $ti}]
                lset xr $a [expr {$ar + $tr}]
                lset xi $a [expr {$ai + $ti}]
            }
        }
    }
    return [list $xr $xi]
}

# the window, periodic (DFT-even): w(n) = sum_k (-1)^k a_k cos(2 pi k n / N)
proc spectrum::window {n} {
    variable terms
    variable windows
    if {![info exists windows($n)]} {
        set pi [expr {acos(-1.0)}]
        set w {}
        for {set i 0} {$i < $n} {incr i} {
            set sum 0.0
            set sign 1.0
            set k 0
            foreach a $terms {
                set sum [expr {$sum + $sign * $a * cos(2.0 * $pi * $k * $i / $n)}]
                set sign [expr {-$sign}]
                incr k
            }
            lappend w $sum
        }
        set windows($n) $w
    }
    return $windows($n)
}

# sum of the window: a tone's peak bin is |X| = (A / 2) sum w
proc spectrum::window_gain {n} {
    return [tcl::mathop::+ {*}[window $n]]
}

# equivalent noise bandwidth in bins, N sum w^2 / (sum w)^2 (2.63 for this window)
proc spectrum::noise_bandwidth {n} {
    set squares 0.0
    foreach w [window $n] {
        set squares [expr {$squares + $w * $w}]
    }
    return [expr {$n * $squares / [window_gain $n] ** 2}]
}

# --- power a bin --------------------------------------------------------------------------------

# one-sided power of bins 0 to top of the windowed record, in LSB^2: the periodogram over the
# window's noise bandwidth, so a tone's lobe sums to its power and a noise bin reads its density
proc spectrum::bin_power {levels top} {
    set n [llength $levels]
    lassign [fft [lmap x $levels w [window $n] {expr {$x * $w}}] [lrepeat $n 0.0]] xr xi
    set scale [expr {2.0 / ([window_gain $n] ** 2 * [noise_bandwidth $n])}]
    set power {}
    foreach re [lrange $xr 0 $top] im [lrange $xi 0 $top] {
        lappend power [expr {$scale * ($re * $re + $im * $im)}]
    }
    return $power
}

# the spectrum for a plot: {frequency_hz dbfs} a bin up to fs/2, dBFS in the window's noise bandwidth
proc spectrum::spectrum_dbfs {levels fs} {
    variable full_scale_lsb
    set n [llength $levels]
    set full [expr {$full_scale_lsb * $full_scale_lsb / 2.0}]
    set points {}
    set k 0
    foreach power [bin_power $levels [expr {$n / 2}]] {
        lappend points [list [expr {$k * $fs / $n}] [expr {10.0 * log10(max($power, 1e-30) / $full)}]]
        incr k
    }
    return $points
}

# --- SNDR ---------------------------------------------------------------------------------------

# levels in LSB, fs and band in Hz. The band runs from the first bin past the DC lobe to the last
# bin at or below `band`; everything in it outside the tone's lobe is noise and distortion
# (harmonics included). The bins under the DC and tone lobes are left out of the noise, not
# filled in: a shaped modulator noise is lowest there, and a white noise reads low by the share of
# those 22 bins (0.15 dB in a 10 kHz band at 65536 points and 1 MHz).
# With tone_hz the tone is looked for only within a lobe of that frequency, so a small input under
# a larger spur or the low-frequency noise is still measured as the input.
proc spectrum::sndr {levels fs band {tone_hz {}}} {
    variable lobe
    variable full_scale_lsb
    foreach {name value} [list fs $fs band $band] {
        if {![string is double -strict $value] || $value <= 0} {
            error "sndr: $name is no positive number: $value"
        }
    }
    set n [llength $levels]
    if {$n < 2 || ($n & ($n - 1)) != 0} {
        error "sndr: $n samples is no power of two"
    }
    if {$band > $fs / 2.0} {
        error "sndr: band $band Hz is above half the sample rate $fs Hz"
    }
    foreach level $levels {
        if {![string is double -strict $level]} {
            error "sndr: a level is no number: $level"
        }
    }
    set first $lobe
    set last [expr {int(floor($band * $n / $fs + 1e-9))}]
    if {$last < $first + 2 * $lobe} {
        error "sndr: the band holds $last bins, too few for a tone clear of the DC lobe"
    }

    set enbw [noise_bandwidth $n]
    set top [expr {min($n / 2, $last + $lobe)}]
    set power [bin_power $levels $top]

    set from $first
    set to $last
    if {$tone_hz ne ""} {
        if {![string is double -strict $tone_hz] || $tone_hz <= 0} {
            error "sndr: tone_hz is no positive number: $tone_hz"
        }
        set expected [expr {round($tone_hz * $n / $fs)}]
        set from [expr {max($first, $expected - $lobe)}]
        set to [expr {min($last, $expected + $lobe)}]
        if {$from > $to} {
            error "sndr: the tone at $tone_hz Hz is outside the band"
        }
    }
    set peak $from
    for {set k $from} {$k <= $to} {incr k} {
        if {[lindex $power $k] > [lindex $power $peak]} {
            set peak $k
        }
    }
    if {$peak - $lobe < $first} {
        error "sndr: the tone at bin $peak is within the window's main lobe of the DC lobe"
    }
    set signal 0.0
    set moment 0.0
    for {set k [expr {$peak - $lobe}]} {$k <= min($peak + $lobe, $top)} {incr k} {
        set signal [expr {$signal + [lindex $power $k]}]
        set moment [expr {$moment + $k * [lindex $power $k]}]
    }
    set noise 0.0
    set bins 0
    for {set k $first} {$k <= $last} {incr k} {
        if {abs($k - $peak) > $lobe} {
            set noise [expr {$noise + [lindex $power $k]}]
            incr bins
        }
    }
    # a tone 200 dB under the record's mean square is the transform's own rounding, not a tone
    set total 0.0
    foreach level $levels {
        set total [expr {$total + $level * $level / $n}]
    }
    if {$signal <= 1e-20 * $total || $signal == 0.0} {
        error "sndr: no tone in the band"
    }
    if {$noise <= 0.0} {
        error "sndr: no noise in the band, the SNDR is unbounded"
    }
    set full [expr {$full_scale_lsb * $full_scale_lsb / 2.0}]
    return [dict create \
        sndr_db [expr {10.0 * log10($signal / $noise)}] \
        signal_dbfs [expr {10.0 * log10($signal / $full)}] \
        noise_dbfs [expr {10.0 * log10($noise / $full)}] \
        tone_hz [expr {$moment / $signal * $fs / $n}] \
        noise_bins $bins \
        enbw_bins $enbw]
}

# --- amplitude sweep ----------------------------------------------------------------------------

# sweep: {amplitude_dbfs sndr_db} pairs in any order. The dynamic range is minus the input at
# which the noise-limited line reaches 0 dB SNDR. That line has a slope of one (the noise does not
# move with the input), so the range is the mean of SNDR - amplitude over its points, which are
# those below the amplitude of the peak SNDR, at least 10 dB above 0 dB SNDR (the tone clear of
# the noise summed with it) and at least 10 dB below the peak SNDR (clear of the compression and
# overload near full scale). A line through them that departs from a slope of one by more than
# 0.1 is no noise floor, and fails, as do fewer than two such points.
proc spectrum::dr {sweep} {
    variable dr_floor_db
    variable dr_margin_db
    variable dr_slope_tolerance
    set points {}
    foreach pair $sweep {
        if {[llength $pair] != 2 || ![string is double -strict [lindex $pair 0]]
                || ![string is double -strict [lindex $pair 1]]} {
            error "dr: a sweep point is no {amplitude_dbfs sndr_db} pair: $pair"
        }
        lappend points $pair
    }
    if {[llength $points] == 0} {
        error "dr: no sweep points"
    }
    set best [lindex [lsort -real -decreasing -index 1 $points] 0]
    lassign $best peak_amplitude peak_sndr
    set line {}
    foreach pair $points {
        lassign $pair amplitude sndr
        if {$amplitude < $peak_amplitude && $sndr >= $dr_floor_db && $sndr <= $peak_sndr - $dr_margin_db} {
            lappend line $pair
        }
    }
    set count [llength $line]
    if {$count < 2} {
        error "dr: $count points on the noise-limited part of the sweep, 2 needed"
    }
    set mean_a 0.0
    set mean_s 0.0
    foreach pair $line {
        lassign $pair amplitude sndr
        set mean_a [expr {$mean_a + double($amplitude) / $count}]
        set mean_s [expr {$mean_s + double($sndr) / $count}]
    }
    set sxy 0.0
    set sxx 0.0
    foreach pair $line {
        lassign $pair amplitude sndr
        set sxy [expr {$sxy + ($amplitude - $mean_a) * ($sndr - $mean_s)}]
        set sxx [expr {$sxx + ($amplitude - $mean_a) ** 2}]
    }
    if {$sxx == 0.0} {
        error "dr: the noise-limited points are all at one amplitude"
    }
    set slope [expr {$sxy / $sxx}]
    if {abs($slope - 1.0) > $dr_slope_tolerance} {
        error [format "dr: the points below the peak rise %.3f dB a dB, not a noise floor" $slope]
    }
    return [expr {$mean_s - $mean_a}]
}

# --- code statistics ----------------------------------------------------------------------------

# mean of codes first to last, counted from 1, both included
proc spectrum::mean_code {codes first last} {
    set n [llength $codes]
    if {![string is integer -strict $first] || ![string is integer -strict $last]
            || $first < 1 || $last > $n || $first > $last} {
        error "mean_code: codes $first to $last of $n"
    }
    set sum 0.0
    foreach code [lrange $codes [expr {$first - 1}] [expr {$last - 1}]] {
        set sum [expr {$sum + $code}]
    }
    return [expr {$sum / ($last - $first + 1)}]
}

# values: name -> number; sense min (worst is lowest, as an SNDR) or max (worst is highest, as an
# error). Returns {name value}; of equal values the first name in sort order, so the order of the
# dict never changes the pick.
proc spectrum::worst {values sense} {
    if {$sense ni {min max}} {
        error "worst: sense $sense is neither min nor max"
    }
    if {[catch {dict size $values} size] || $size == 0} {
        error "worst: no values"
    }
    set pick {}
    foreach name [lsort [dict keys $values]] {
        set value [dict get $values $name]
        if {![string is double -strict $value]} {
            error "worst: $name is no number: $value"
        }
        if {$pick eq "" || ($sense eq "min" && $value < [lindex $pick 1])
                || ($sense eq "max" && $value > [lindex $pick 1])} {
            set pick [list $name $value]
        }
    }
    return $pick
}

# --- command line -------------------------------------------------------------------------------

proc spectrum::usage {} {
    error "usage: spectrum.tcl sndr CODES_FILE --band HZ \[--fs HZ\]"
}

proc spectrum::main {arguments} {
    if {[lindex $arguments 0] ne "sndr" || [llength $arguments] < 2} {
        usage
    }
    set path [lindex $arguments 1]
    set options [lrange $arguments 2 end]
    if {[llength $options] % 2 != 0} {
        usage
    }
    set band {}
    set fs {}
    foreach {option value} $options {
        switch -- $option {
            --band {set band $value}
            --fs {set fs $value}
            default {usage}
        }
    }
    if {$band eq ""} {
        usage
    }
    set record [read_codes $path]
    if {$fs eq ""} {
        if {![dict exists $record fs_hz]} {
            error "no fs_hz header in $path and no --fs"
        }
        set fs [dict get $record fs_hz]
    }
    set codes [dict get $record codes]
    set figures [sndr [levels $codes] $fs $band]
    foreach name {sndr_db signal_dbfs noise_dbfs tone_hz} {
        puts [format "%s = %.4f" $name [dict get $figures $name]]
    }
    puts [format "mean_code = %.4f" [mean_code $codes 1 [llength $codes]]]
    puts "noise_bins = [dict get $figures noise_bins]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {spectrum::main $argv} message]} {
        puts stderr "spectrum: $message"
        exit 1
    }
}
