#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# gen_capset.tcl    Writes the capacitor-set netlist, one instance per unit
# ----------------------------------------------------------------------------

set groups {
    c1p b1p tp 43
    c2p b2p tp 43
    c3p b3p tp 3
    c1n b1n tn 43
    c2n b2n tn 43
    c3n b3n tn 3
}

proc unit_line {name top bottom} {
    return [format "x%-7s %-4s %-4s sky130_fd_pr__cap_mim_m3_1 w=2 l=2" $name $top $bottom]
}

set lines {}
lappend lines "* ----------------------------------------------------------------------------"
lappend lines "* capset.spice    One capacitor set, unit MIM capacitors"
lappend lines "* ----------------------------------------------------------------------------"
lappend lines "* Written by scripts/gen_capset.tcl; every unit is its own instance so that"
lappend lines "* mismatch is drawn per unit. The capm plate (c0) is the top plate."
lappend lines ""
lappend lines ".subckt capset tp tn b1p b2p b3p b1n b2n b3n vssa"
foreach {group bottom top count} $groups {
    lappend lines ""
    lappend lines "* $group, $count units"
    for {set i 1} {$i <= $count} {incr i} {
        lappend lines [unit_line [format "%s_%02d" $group $i] $top $bottom]
    }
}
lappend lines ""
lappend lines ".ends capset"

if {[llength $argv] != 1} {
    puts stderr "usage: gen_capset.tcl OUTPUT.spice"
    exit 2
}
set handle [open [lindex $argv 0] w]
puts $handle [join $lines \n]
close $handle
