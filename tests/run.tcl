#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# run.tcl    Runs the project's own tests and prints the count
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
set ::passed 0
set ::failed 0
set ::missed {}

# known misses: a failing case listed here is reported and does not fail the run
set ::known_misses {}
set misses_file [file join $root tests known_misses.txt]
if {[file exists $misses_file]} {
    set handle [open $misses_file]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line ne "" && ![string match "#*" $line]} {
            lappend ::known_misses [lindex $line 0]
        }
    }
    close $handle
}

proc record {name ok detail} {
    if {$ok} {
        incr ::passed
        puts "pass  $name"
    } elseif {$name in $::known_misses} {
        lappend ::missed $name
        puts "miss  $name ($detail)"
    } else {
        incr ::failed
        puts "FAIL  $name ($detail)"
    }
}

# value within an absolute tolerance
proc check_near {name script expected tolerance} {
    if {[catch {uplevel 1 $script} value]} {
        record $name 0 "error: $value"
    } elseif {![string is double -strict $value] || abs($value - $expected) > $tolerance} {
        record $name 0 "got $value, expected $expected"
    } else {
        record $name 1 ""
    }
}

proc check_equal {name script expected} {
    if {[catch {uplevel 1 $script} value]} {
        record $name 0 "error: $value"
    } elseif {$value ne $expected} {
        record $name 0 "got $value, expected $expected"
    } else {
        record $name 1 ""
    }
}

# the script must raise an error
proc check_error {name script} {
    if {[catch {uplevel 1 $script} value]} {
        record $name 1 ""
    } else {
        record $name 0 "no error, got $value"
    }
}

set ::root $root
foreach file [lsort [glob -directory [file join $root tests] test_*.tcl]] {
    puts "-- [file tail $file]"
    if {[catch {source $file} message]} {
        record [file tail $file] 0 "test file error: $message"
    }
}

if {[llength $::missed] > 0} {
    puts "listed misses: [join $::missed {, }]"
}
puts "$::passed passed, $::failed failed"
exit [expr {$::failed > 0}]
