#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# tolerance_check.tcl    One frame per mode at the bench's and ten times tighter tolerances
# ----------------------------------------------------------------------------

# Both modes convert one input of 0.4 mV, whose residues come close to the
# comparator in most cycles, once as the convert bench does and once with
# reltol, vntol, abstol and chgtol ten times tighter and a breakpoint every
# 0.2 ns for 4 ns after every rising clock edge, which keeps the first step
# after each under 20 ps. The decisions must agree and the residues at
# the clock edges lie within 0.2 mV.

source [file join [file dirname [info script]] convert_bench.tcl]

namespace eval tolerance {
    variable residue_limit 0.2e-3
    variable gain 1.869
    variable tight "option reltol=1e-4 vntol=1e-7 abstol=1e-13 chgtol=1e-15"
}

# The deck with the tight settings as a control-section option just before
# its transient. The convert deck sets its own reltol with option in its
# .control section, which overrides a .options line placed before it.
proc tolerance::tightened {deck} {
    variable tight
    set count [regsub -all -line {^tran } $deck "$tight\ntran " result]
    if {$count != 1} {
        error "the deck has $count transient lines, not one"
    }
    return $result
}

# a source whose corners are breakpoints near every rising clock edge
proc tolerance::comb {tcyc edges} {
    set points {}
    for {set k 0} {$k < $edges} {incr k} {
        set edge [expr {200e-9 + $k * $tcyc}]
        for {set step 0} {$step <= 20} {incr step} {
            lappend points [format %.4e [expr {$edge + $step * 0.2e-9}]] 0
        }
    }
    return "vfine fine 0 pwl([join $points { }])\nrfine fine 0 1meg"
}

# residue and decision of each strobe of the run's one frame
proc tolerance::strobes {run} {
    lassign [convert_bench::results $run] text table
    set inputs [convert::parse_log $text]
    lassign [lindex $inputs 0] bits vin sample
    set tclk [dict get $convert::period $bits]
    set result {}
    foreach strobe [convert::trace $table [expr {$sample - 1e-6}]] {
        lassign $strobe t residue decision
        if {$t >= $sample - 0.25 * $tclk && $t <= $sample + 14.75 * $tclk} {
            lappend result [list $residue $decision]
        }
    }
    if {[llength $result] != 15} {
        error "expected 15 strobes in [file tail $run], found [llength $result]"
    }
    return $result
}

# Largest difference that one cycle adds, and the count of differing
# decisions. Strobe 0 reads the residue left from the last frame and is
# skipped, its decision too; strobe 1 reads the transfer of the input, which
# both runs share. A difference that one cycle leaves is carried on by the
# gain of the set that amplifies next, about 1.866 at tt against the nominal
# 1.869, so over 14 cycles a carried difference of 0.06 mV grows to 100 mV
# and the nominal gain would leave 0.3 mV of it as added. Each set's gain is
# therefore fitted, through zero, to the differences of its own cycles (2 on
# for even strobes, 3 on for odd), where it has at least three of them and
# they are not all zero; otherwise the nominal gain stands.
proc tolerance::set_gains {differences} {
    variable gain
    set gains {}
    foreach parity {0 1} {
        set sxy 0.0
        set sxx 0.0
        set count 0
        for {set k 2} {$k < [llength $differences]} {incr k} {
            if {$k % 2 != $parity} {
                continue
            }
            set x [lindex $differences [expr {$k - 1}]]
            set y [lindex $differences $k]
            set sxy [expr {$sxy + $x * $y}]
            set sxx [expr {$sxx + $x * $x}]
            incr count
        }
        lappend gains [expr {$count >= 3 && $sxx > 1e-18 ? $sxy / $sxx : $gain}]
    }
    return $gains
}

proc tolerance::compare {nominal tight} {
    if {[llength $nominal] != [llength $tight]} {
        error "the runs have [llength $nominal] and [llength $tight] strobes"
    }
    set differences [lmap a $nominal b $tight {expr {[lindex $a 0] - [lindex $b 0]}}]
    set gains [set_gains $differences]
    set largest 0.0
    set mismatches 0
    for {set k 1} {$k < [llength $differences]} {incr k} {
        set difference [lindex $differences $k]
        if {$k == 1} {
            set added $difference
        } else {
            set added [expr {$difference - [lindex $gains [expr {$k % 2}]] * [lindex $differences [expr {$k - 1}]]}]
        }
        set largest [expr {max($largest, abs($added))}]
        if {[lindex $nominal $k 1] != [lindex $tight $k 1]} {
            incr mismatches
        }
    }
    return [list $largest $mismatches]
}

proc tolerance::main {} {
    variable residue_limit
    set root [pwd]
    set settings [dict create nframes 1 vin0 0.0004]
    set decks {}
    foreach {bits fast tcyc} {8 1 250e-9 10 0 625e-9} {
        dict set settings fastmode $fast
        lappend decks nominal_$bits [runs::deck $root convert $settings]
        lappend decks tight_$bits [tightened [runs::deck $root convert $settings [list [comb $tcyc 30]]]]
    }
    set folders [runs::run_all $decks 0]
    set worst 0.0
    set mismatches 0
    foreach {nominal tight_run} $folders {
        lassign [compare [strobes $nominal] [strobes $tight_run]] largest count
        set worst [expr {max($worst, $largest)}]
        incr mismatches $count
    }
    puts [format "tolerance_added_mv = %.4f" [expr {$worst * 1e3}]]
    puts "tolerance_decision_mismatches = $mismatches"
    if {$mismatches > 0 || $worst > $residue_limit} {
        error "the tighter run differs"
    }
}

if {[info script] eq $::argv0} {
    if {[catch tolerance::main message]} {
        puts stderr "tolerance_check: $message"
        exit 1
    }
}
