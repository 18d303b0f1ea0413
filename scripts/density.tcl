#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# density.tcl    DNL and INL from a ramp code-density test
# ----------------------------------------------------------------------------

namespace eval density {
    variable minimum_hits 1024
}

# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

# Decimal integers separated by white space. The whole text is checked by
# two regular expressions instead of a loop, which keeps a record of a
# million codes under a second. A leading zero is refused because Tcl would
# read it as octal.
proc density::parse {text} {
    if {[regexp -indices {[^-0-9 \t\r\n]} $text where]
            || [regexp -indices {(?:^|\s)-?0[0-9]|[0-9]-|-(?:\s|$)|--} $text where]} {
        set start [expr {max(0, [lindex $where 0])}]
        if {[string is space [string index $text $start]]} {
            incr start
        }
        set line [expr {[regexp -all \n [string range $text 0 $start]] + 1}]
        regexp {\S*$} [string range $text [expr {max(0, $start - 40)}] [expr {$start - 1}]] head
        regexp {^\S*} [string range $text $start [expr {$start + 40}]] tail
        error "not a code on line $line: $head$tail"
    }
    return [list {*}$text]
}

proc density::read_codes {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[catch {parse $text} codes]} {
        error "$path: $codes"
    }
    return $codes
}

# Hits of every code from 0 to 2^bits - 1. The record is sorted once and
# each code's run is found by bisection.
proc density::histogram {codes bits} {
    if {![string is integer -strict $bits] || $bits < 2 || $bits > 16} {
        error "resolution of $bits bits"
    }
    if {[llength $codes] == 0} {
        error "empty record"
    }
    if {[catch {lsort -integer $codes} sorted]} {
        error "not a code in the record: $sorted"
    }
    set top [expr {(1 << $bits) - 1}]
    set lowest [lindex $sorted 0]
    set highest [lindex $sorted end]
    if {$lowest < 0 || $highest > $top} {
        error "code outside 0 to $top in the record (lowest $lowest, highest $highest)"
    }
    set hits {}
    set previous -1
    for {set code 0} {$code <= $top} {incr code} {
        set last [lsearch -sorted -integer -bisect $sorted $code]
        lappend hits [expr {$last - $previous}]
        set previous $last
    }
    return $hits
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# The end codes hold the overdrive of the ramp, so they are left out of the
# mean and of DNL, and each must be hit to show that the ramp covered the
# range. INL of code k is the error of its lower transition, the sum of DNL
# below it, which puts the line through the first and last transitions.
proc density::analyse {hits {minimum ""}} {
    variable minimum_hits
    if {$minimum eq ""} {
        set minimum $minimum_hits
    }
    if {![string is double -strict $minimum] || $minimum < 1} {
        error "minimum of $minimum hits per code"
    }
    set count [llength $hits]
    if {$count < 4} {
        error "histogram of $count codes"
    }
    set top [expr {$count - 1}]
    if {[lindex $hits 0] == 0 || [lindex $hits $top] == 0} {
        error "the ramp does not reach both end codes"
    }

    set inner [lrange $hits 1 end-1]
    set total 0
    foreach value $inner {
        incr total $value
    }
    set mean [expr {double($total) / [llength $inner]}]
    if {$mean < $minimum} {
        error [format "%.1f hits per code on average, at least %d needed" $mean $minimum]
    }

    # DNL and its extremes
    set dnl {}
    set missing 0
    set high_value -1.0
    set high_code 0
    set low_value 1e9
    set low_code 0
    set code 1
    foreach value $inner {
        set error [expr {$value / $mean - 1.0}]
        lappend dnl $error
        if {$value == 0} {
            incr missing
        }
        if {$error > $high_value} {
            set high_value $error
            set high_code $code
        }
        if {$error < $low_value} {
            set low_value $error
            set low_code $code
        }
        incr code
    }

    # INL at lower transitions
    set inl {}
    set sum 0.0
    set worst_inl 0.0
    set worst_inl_code 1
    set code 1
    foreach error $dnl {
        lappend inl $sum
        if {abs($sum) > abs($worst_inl)} {
            set worst_inl $sum
            set worst_inl_code $code
        }
        set sum [expr {$sum + $error}]
        incr code
    }

    if {abs($low_value) > abs($high_value)} {
        set worst $low_value
        set worst_code $low_code
    } else {
        set worst $high_value
        set worst_code $high_code
    }
    return [dict create \
        codes          [llength $inner] \
        hits_mean      $mean \
        missing        $missing \
        dnl            $dnl \
        inl            $inl \
        dnl_high       $high_value \
        dnl_high_code  $high_code \
        dnl_low        $low_value \
        dnl_low_code   $low_code \
        dnl_worst      $worst \
        dnl_worst_code $worst_code \
        inl_worst      $worst_inl \
        inl_worst_code $worst_inl_code]
}

# dnl_lsb and inl_lsb are magnitudes, each followed by the code and the
# signed value
proc density::report {figures} {
    set lines {}
    lappend lines [format "codes_counted = %d"   [dict get $figures codes]]
    lappend lines [format "hits_mean = %.1f"     [dict get $figures hits_mean]]
    lappend lines [format "missing_codes = %d"   [dict get $figures missing]]
    lappend lines [format "dnl_max_lsb = %+.3f"  [dict get $figures dnl_high]]
    lappend lines [format "dnl_max_code = %d"    [dict get $figures dnl_high_code]]
    lappend lines [format "dnl_min_lsb = %+.3f"  [dict get $figures dnl_low]]
    lappend lines [format "dnl_min_code = %d"    [dict get $figures dnl_low_code]]
    lappend lines [format "dnl_code = %d"        [dict get $figures dnl_worst_code]]
    lappend lines [format "dnl_signed_lsb = %+.3f" [dict get $figures dnl_worst]]
    lappend lines [format "dnl_lsb = %.3f"       [expr {abs([dict get $figures dnl_worst])}]]
    lappend lines [format "inl_code = %d"        [dict get $figures inl_worst_code]]
    lappend lines [format "inl_signed_lsb = %+.3f" [dict get $figures inl_worst]]
    lappend lines [format "inl_lsb = %.3f"       [expr {abs([dict get $figures inl_worst])}]]
    return [join $lines \n]
}

proc density::measure {path {bits 10} {minimum ""}} {
    return [report [analyse [histogram [read_codes $path] $bits] $minimum]]
}

# usage: density.tcl CODES ?BITS? ?MINIMUM_HITS?; CODES holds one code per line
if {[info script] eq $::argv0} {
    if {[llength $argv] < 1 || [llength $argv] > 3} {
        puts stderr "usage: density.tcl CODES ?BITS? ?MINIMUM_HITS?"
        exit 2
    }
    if {[catch {puts [density::measure {*}$argv]} message]} {
        puts stderr "density: $message"
        exit 1
    }
}
