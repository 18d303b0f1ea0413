#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# convert_post.tcl    Codes and bit-cycle trace from the convert bench
# ----------------------------------------------------------------------------

namespace eval convert {
    variable redundancy 0.021
    variable full_scale 1.2
    variable columns    {time residue clock strobe decision eocv codev supply}
    variable period     [dict create 8 250e-9 10 625e-9]
    variable bit_count  [dict create 8 9 10 12]
}

# convert_input lines name each DC input, its mode and the instant set A
# takes it; a line that starts so but does not parse is an error
proc convert::parse_log {text} {
    set inputs {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![string match "convert_input*" $line]} {
            continue
        }
        if {[scan $line "convert_input bits %d vin %g sample %g%s" bits vin sample rest] != 3
                || ![dict exists $::convert::period $bits]} {
            error "unparsed line: $line"
        }
        lappend inputs [list $bits $vin $sample]
    }
    if {[llength $inputs] == 0} {
        error "no convert_input lines"
    }
    return $inputs
}

# wrdata table with one time column and a header of vector names
proc convert::read_table {path} {
    variable columns
    set handle [open $path]
    set header [string trim [regsub -all {\s+} [gets $handle] " "]]
    if {$header ne $columns} {
        close $handle
        error "unexpected columns in $path: $header"
    }
    set table [dict create]
    foreach name $columns {
        dict set table $name {}
    }
    set count [llength $columns]
    set rows 0
    while {[gets $handle line] >= 0} {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != $count} {
            close $handle
            error "garbled row [expr {$rows + 2}] in $path"
        }
        foreach name $columns value $line {
            if {![string is double -strict $value]} {
                close $handle
                error "not a number in row [expr {$rows + 2}] of $path: $value"
            }
            dict lappend table $name $value
        }
        incr rows
    }
    close $handle
    if {$rows < 2} {
        error "no data in $path"
    }
    return $table
}

# times where a signal crosses half the supply in one direction
proc convert::crossings {table name direction} {
    set times  [dict get $table time]
    set values [dict get $table $name]
    set supply [dict get $table supply]
    set result {}
    set previous_time  [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] s [lrange $supply 1 end] {
        set level [expr {$s / 2.0}]
        if {$direction eq "rise"} {
            set crossed [expr {$previous_value < $level && $v >= $level}]
        } else {
            set crossed [expr {$previous_value > $level && $v <= $level}]
        }
        if {$crossed} {
            set fraction [expr {($level - $previous_value) / ($v - $previous_value)}]
            lappend result [expr {$previous_time + $fraction * ($t - $previous_time)}]
        }
        set previous_time  $t
        set previous_value $v
    }
    return $result
}

# linear interpolation at one instant
proc convert::value_at {table name t} {
    set times  [dict get $table time]
    set values [dict get $table $name]
    set index [lsearch -sorted -real -bisect $times $t]
    if {$index < 0 || $index >= [llength $times] - 1} {
        error "time $t outside the table"
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times [expr {$index + 1}]]
    set v0 [lindex $values $index]
    set v1 [lindex $values [expr {$index + 1}]]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# The residue of each cycle is read at the clock edge that ends it, before
# any switch or the comparator's kick has touched the output, and the
# decision strobed after that edge is read half way to the next strobe.
# A decision is wrong when it disagrees with a residue larger than the
# redundancy.
proc convert::trace {table {start 0.0}} {
    variable redundancy
    set edges   [crossings $table clock rise]
    set strobes [crossings $table strobe rise]
    set last [lindex [dict get $table time] end]
    set result {}
    foreach t $strobes next [concat [lrange $strobes 1 end] [list $last]] {
        if {$t < $start} {
            continue
        }
        set index [lsearch -sorted -real -bisect $edges $t]
        if {$index < 0 || $t - [lindex $edges $index] > 20e-9} {
            continue
        }
        set edge     [lindex $edges $index]
        set residue  [value_at $table residue $edge]
        set held     [expr {($t + $next) / 2.0}]
        set level    [expr {[value_at $table supply $held] / 2.0}]
        set decision [expr {[value_at $table decision $held] > $level ? 1 : 0}]
        set wrong    [expr {($decision && $residue < -$redundancy)
                            || (!$decision && $residue > $redundancy)}]
        lappend result [list $t $residue $decision $wrong]
    }
    return $result
}

# A strobe must follow a rising clock edge within 20 ns, and the decision
# latch may change only while its strobe is high or within 2 ns of its fall.
# Anything else is an upset.
proc convert::upsets {table {start 0.0}} {
    set edges   [crossings $table clock rise]
    set rises   [crossings $table strobe rise]
    set falls   [crossings $table strobe fall]
    set changes [lsort -real [concat [crossings $table decision rise] [crossings $table decision fall]]]
    set result {}
    foreach t $rises {
        if {$t < $start} {
            continue
        }
        set index [lsearch -sorted -real -bisect $edges $t]
        if {$index < 0 || $t - [lindex $edges $index] > 20e-9} {
            lappend result [format "upset strobe at %.4f us follows no clock edge" [expr {$t * 1e6}]]
        }
    }
    foreach t $changes {
        if {$t < $start} {
            continue
        }
        set index [lsearch -sorted -real -bisect $rises $t]
        set rise [expr {$index < 0 ? -1.0 : [lindex $rises $index]}]
        set fall [lindex $falls [lsearch -sorted -real -bisect $falls $rise]]
        if {$fall eq "" || $fall < $rise} {
            set fall [lindex $falls [expr {[lsearch -sorted -real -bisect $falls $rise] + 1}]]
        }
        if {$rise < 0 || $fall eq "" || $t > $fall + 2e-9} {
            lappend result [format "upset decision changed at %.4f us outside a strobe" [expr {$t * 1e6}]]
        }
    }
    return $result
}

# code held in the middle of each eoc pulse
proc convert::codes {table} {
    set rises [crossings $table eocv rise]
    set falls [crossings $table eocv fall]
    set result {}
    foreach rise $rises {
        set index [lsearch -sorted -real -bisect $falls $rise]
        set fall [lindex $falls [expr {$index + 1}]]
        if {$fall eq ""} {
            continue
        }
        set code [expr {round([value_at $table codev [expr {($rise + $fall) / 2.0}]])}]
        lappend result [list $rise $code]
    }
    return $result
}

proc convert::ideal_code {vin bits} {
    variable full_scale
    set lsb [expr {$full_scale / (1 << $bits)}]
    set code [expr {int(floor($vin / $lsb + 0.5)) + (1 << ($bits - 1))}]
    return [expr {min(max($code, 0), (1 << $bits) - 1)}]
}

# supply current of the 10-bit run, from its convert_supply line
proc convert::supply {text} {
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![string match "convert_supply*" $line]} {
            continue
        }
        if {[scan $line "convert_supply bits %d idda_ua %g%s" bits current rest] != 2} {
            error "unparsed line: $line"
        }
        if {$bits == 10} {
            return $current
        }
    }
    return ""
}

# Codes and trace of one run: its lines, its worst error, and its counts
# of wrong decisions and upsets.
proc convert::frames {text table} {
    variable period
    variable bit_count
    set inputs [parse_log $text]
    set first [tcl::mathfunc::min {*}[lmap input $inputs {lindex $input 2}]]
    set strobes [trace $table [expr {$first - 1e-6}]]
    set codes [codes $table]
    set lines {}
    set worst 0
    set wrong_total 0
    foreach input $inputs {
        lassign $input bits vin sample
        set tclk [dict get $period $bits]

        # the first eoc after the sample, 14 cycles on
        set found ""
        foreach entry $codes {
            lassign $entry t code
            if {$t > $sample} {
                set found $entry
                break
            }
        }
        if {$found eq "" || [lindex $found 0] > $sample + 14.5 * $tclk} {
            error "no code for the $bits-bit input $vin sampled at $sample"
        }
        set code [lindex $found 1]
        set got [expr {$bits == 8 ? $code >> 2 : $code}]
        set ideal [ideal_code $vin $bits]
        set error [expr {abs($got - $ideal)}]
        set worst [expr {max($worst, $error)}]
        lappend lines [format "convert_code bits %d vin %+.4f code %d ideal %d error %d" \
                           $bits $vin $got $ideal $error]

        # strobes of this frame: strobe k after the sample decides bit k
        set k 0
        foreach strobe $strobes {
            lassign $strobe t residue decision wrong
            if {$t < $sample - 0.25 * $tclk || $t > $sample + 14.75 * $tclk} {
                continue
            }
            set label [expr {$k >= 1 && $k <= [dict get $bit_count $bits] ? "bit $k" : "spare $k"}]
            lappend lines [format "trace bits %d vin %+.4f %-8s t %.4f us residue %+8.2f mV d %d%s" \
                               $bits $vin $label [expr {$t * 1e6}] [expr {$residue * 1e3}] \
                               $decision [expr {$wrong ? " WRONG" : ""}]]
            incr wrong_total $wrong
            incr k
        }
        if {$k != 15} {
            error "expected 15 strobes in the $bits-bit frame of $vin, found $k"
        }
    }
    set upsets [upsets $table [expr {$first - 1e-6}]]
    return [list [concat $lines $upsets] $worst $wrong_total [llength $upsets]]
}

# Figures over the runs of both modes, each a pair of log text and table.
# The supply current comes from the 10-bit run.
proc convert::report {runs} {
    set lines {}
    set worst 0
    set wrong 0
    set upsets 0
    set current ""
    foreach run $runs {
        lassign $run text table
        lassign [frames $text $table] run_lines run_worst run_wrong run_upsets
        set lines [concat $lines $run_lines]
        set worst [expr {max($worst, $run_worst)}]
        incr wrong $run_wrong
        incr upsets $run_upsets
        if {$current eq ""} {
            set current [supply $text]
        }
    }
    if {$current eq ""} {
        error "no supply current from a 10-bit run"
    }
    lappend lines "latch_upsets = $upsets"
    lappend lines "wrong_decisions = $wrong"
    lappend lines "error_lsb = $worst"
    lappend lines [format "idda_ua = %.2f" $current]
    return [join $lines \n]
}

# usage: convert_post.tcl LOG FOLDER [LOG FOLDER]; each folder holds the
# convert.dat of its run
if {[info script] eq $::argv0} {
    if {[llength $argv] == 0 || [llength $argv] % 2 != 0} {
        puts stderr "usage: convert_post.tcl LOG FOLDER ?LOG FOLDER?"
        exit 2
    }
    if {[catch {
        set runs {}
        foreach {log folder} $argv {
            set handle [open $log]
            set text [read $handle]
            close $handle
            lappend runs [list $text [convert::read_table [file join $folder convert.dat]]]
        }
        puts [convert::report $runs]
    } message]} {
        puts stderr "convert_post: $message"
        exit 1
    }
}
