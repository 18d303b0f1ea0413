#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# spectrum.tcl    SNDR and SFDR of a coherently sampled sine
# ----------------------------------------------------------------------------

namespace eval spectrum {
    variable minimum_points 64
    variable neighbours     2
    variable leakage_limit  10.0
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

# Numbers separated by white space. NaN, Inf and hexadecimal are refused
# although Tcl would take them as numbers.
proc spectrum::parse {text} {
    variable number_pattern
    set values {}
    set index 0
    foreach word [regexp -all -inline {\S+} $text] {
        incr index
        if {![regexp $number_pattern $word]} {
            error "not a number at value $index: $word"
        }
        lappend values [expr {double($word)}]
    }
    return $values
}

proc spectrum::read_record {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[catch {parse $text} values]} {
        error "$path: $values"
    }
    return $values
}

proc spectrum::check_length {count} {
    variable minimum_points
    if {$count == 0} {
        error "empty record"
    }
    if {$count < $minimum_points || ($count & ($count - 1)) != 0} {
        error "record of $count points is not a power of two of at least $minimum_points"
    }
}

# ----------------------------------------------------------------------------
# Transform
# ----------------------------------------------------------------------------

# Radix-2 decimation in time, in place on two lists, with X(k) the sum of
# x(n) exp(-2 pi j n k / N)
proc spectrum::fft {real imag} {
    set count [llength $real]
    check_length $count
    set bits 0
    while {(1 << $bits) < $count} {
        incr bits
    }

    # bit-reversed order
    set ordered_real [lrepeat $count 0.0]
    set ordered_imag [lrepeat $count 0.0]
    for {set index 0} {$index < $count} {incr index} {
        set reversed 0
        set rest $index
        for {set bit 0} {$bit < $bits} {incr bit} {
            set reversed [expr {($reversed << 1) | ($rest & 1)}]
            set rest [expr {$rest >> 1}]
        }
        lset ordered_real $reversed [lindex $real $index]
        lset ordered_imag $reversed [lindex $imag $index]
    }
    set real $ordered_real
    set imag $ordered_imag

    # twiddles
    set half_count [expr {$count / 2}]
    set cosines {}
    set sines {}
    set pi [expr {acos(-1.0)}]
    for {set k 0} {$k < $half_count} {incr k} {
        lappend cosines [expr {cos(2.0 * $pi * $k / $count)}]
        lappend sines   [expr {sin(2.0 * $pi * $k / $count)}]
    }

    # butterflies
    for {set size 2} {$size <= $count} {set size [expr {$size * 2}]} {
        set half [expr {$size / 2}]
        set stride [expr {$count / $size}]
        for {set start 0} {$start < $count} {incr start $size} {
            for {set k 0} {$k < $half} {incr k} {
                set c [lindex $cosines [expr {$k * $stride}]]
                set s [lindex $sines [expr {$k * $stride}]]
                set i [expr {$start + $k}]
                set j [expr {$i + $half}]
                set xr [lindex $real $j]
                set xi [lindex $imag $j]
                set tr [expr {$c * $xr + $s * $xi}]
                set ti [expr {$c * $xi - $s * $xr}]
                set ur [lindex $real $i]
                set ui [lindex $imag $i]
                lset real $i [expr {$ur + $tr}]
                lset imag $i [expr {$ui + $ti}]
                lset real $j [expr {$ur - $tr}]
                lset imag $j [expr {$ui - $ti}]
            }
        }
    }
    return [list $real $imag]
}

# One-sided power of bins 0 to N/2 with the mean removed, scaled so that a
# sine of amplitude A on a bin reads A^2/2
proc spectrum::power {values} {
    set count [llength $values]
    check_length $count
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set real {}
    foreach value $values {
        lappend real [expr {$value - $mean}]
    }
    lassign [fft $real [lrepeat $count 0.0]] real imag

    set half_count [expr {$count / 2}]
    set scale [expr {2.0 / double($count) / $count}]
    set bins {}
    for {set k 0} {$k <= $half_count} {incr k} {
        set magnitude [expr {[lindex $real $k] ** 2 + [lindex $imag $k] ** 2}]
        if {$k == 0 || $k == $half_count} {
            lappend bins [expr {$magnitude * $scale / 2.0}]
        } else {
            lappend bins [expr {$magnitude * $scale}]
        }
    }
    return $bins
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

proc spectrum::mean {values} {
    if {[llength $values] == 0} {
        error "no bins to average"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

# The signal is the largest bin from 1 to N/2 - 1 and the noise is every
# bin from 1 to N/2 but that one. Full scale is a sine of 2^(bits-1) codes
# in amplitude.
#
# A tone off its bin leaks into the bins beside it, because no window is
# applied. Leakage is the mean power of the two bins either side of the
# signal over the mean of the other noise bins, and a record is refused
# above 10 dB. Most of the leaked power lies in those four bins, so on a
# 4,096-point record the bound holds the error in SNDR to about 0.1 dB. A
# harmonic beside the signal reads as leakage too, which rules out tones on
# bins 1 and 2.
proc spectrum::analyse {values {bits 10}} {
    variable neighbours
    variable leakage_limit
    if {![string is integer -strict $bits] || $bits < 2 || $bits > 24} {
        error "resolution of $bits bits"
    }
    set count [llength $values]
    set bins [power $values]
    set last [expr {$count / 2}]

    # signal bin
    set signal_bin 0
    set signal 0.0
    for {set k 1} {$k < $last} {incr k} {
        if {[lindex $bins $k] > $signal} {
            set signal [lindex $bins $k]
            set signal_bin $k
        }
    }
    if {$signal <= 0.0} {
        error "no tone in the record"
    }

    # noise and largest spur
    set noise 0.0
    set spur 0.0
    set spur_bin 0
    set near {}
    set far {}
    for {set k 1} {$k <= $last} {incr k} {
        if {$k == $signal_bin} {
            continue
        }
        set bin [lindex $bins $k]
        set noise [expr {$noise + $bin}]
        if {$bin > $spur} {
            set spur $bin
            set spur_bin $k
        }
        if {abs($k - $signal_bin) <= $neighbours} {
            lappend near $bin
        } else {
            lappend far $bin
        }
    }
    if {$noise <= 0.0} {
        error "no noise in the record, so SNDR is unbounded"
    }

    # leakage
    set floor [mean $far]
    set near_mean [mean $near]
    if {$floor <= 0.0} {
        error "no noise floor to judge leakage against"
    }
    if {$near_mean <= 0.0} {
        set leakage_db -99.0
    } else {
        set leakage_db [expr {10.0 * log10($near_mean / $floor)}]
    }
    if {$leakage_db > $leakage_limit} {
        error [format "tone at bin %d is not on its bin: leakage %.1f dB over the floor, limit %.1f dB" \
                   $signal_bin $leakage_db $leakage_limit]
    }

    set full_scale [expr {(2.0 ** ($bits - 1)) ** 2 / 2.0}]
    set sndr [expr {10.0 * log10($signal / $noise)}]
    return [dict create \
        points      $count \
        noise_bins  [expr {$last - 1}] \
        signal_bin  $signal_bin \
        signal_dbfs [expr {10.0 * log10($signal / $full_scale)}] \
        leakage_db  $leakage_db \
        spur_bin    $spur_bin \
        sfdr_db     [expr {10.0 * log10($signal / $spur)}] \
        sndr_db     $sndr \
        enob_bits   [expr {($sndr - 1.76) / 6.02}]]
}

# Bins 0 to N/2 in dBFS, for plots; an empty bin reads -200 dBFS
proc spectrum::dbfs {values {bits 10}} {
    set full_scale [expr {(2.0 ** ($bits - 1)) ** 2 / 2.0}]
    set levels {}
    foreach bin [power $values] {
        if {$bin > 0.0} {
            lappend levels [expr {max(-200.0, 10.0 * log10($bin / $full_scale))}]
        } else {
            lappend levels -200.0
        }
    }
    return $levels
}

proc spectrum::report {figures} {
    set lines {}
    lappend lines [format "record_points = %d"  [dict get $figures points]]
    lappend lines [format "noise_bins = %d"     [dict get $figures noise_bins]]
    lappend lines [format "signal_bin = %d"     [dict get $figures signal_bin]]
    lappend lines [format "signal_dbfs = %.2f"  [dict get $figures signal_dbfs]]
    lappend lines [format "leakage_db = %.1f"   [dict get $figures leakage_db]]
    lappend lines [format "spur_bin = %d"       [dict get $figures spur_bin]]
    lappend lines [format "sfdr_db = %.2f"      [dict get $figures sfdr_db]]
    lappend lines [format "sndr_db = %.2f"      [dict get $figures sndr_db]]
    lappend lines [format "enob_bits = %.2f"    [dict get $figures enob_bits]]
    return [join $lines \n]
}

proc spectrum::measure {path {bits 10}} {
    return [report [analyse [read_record $path] $bits]]
}

# usage: spectrum.tcl CODES ?BITS?; CODES holds one code per line
if {[info script] eq $::argv0} {
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        puts stderr "usage: spectrum.tcl CODES ?BITS?"
        exit 2
    }
    if {[catch {puts [spectrum::measure {*}$argv]} message]} {
        puts stderr "spectrum: $message"
        exit 1
    }
}
