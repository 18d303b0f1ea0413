# ----------------------------------------------------------------------------
# capsets.tcl    Both capacitor sets as one common-centroid MIM array
# ----------------------------------------------------------------------------

# Every unit is the kit generator's 2 x 2 um sky130_fd_pr__cap_mim_m3_1 on
# its own met3 bottom plate, with the generator's via3 stub at its right. A
# column holds one group. Its top plates join on a met4 track over the capm
# and its bottom plates on a met5 track over the stubs. Both tracks run down
# past the dummy ring to met3 buses, the top-plate buses nearest the array.
#
# Dummy units are generated with a small contact at the right of the capm,
# so that a top track can pass over them on met4. A met4 bridge from that
# contact to the stub ties both plates, and dummy plates merge on met3 into
# the vssa ring.

namespace eval capsets {

    # ------------------------------------------------------------------------
    # Arrangement
    # ------------------------------------------------------------------------
    # One letter a column, left to right, and a dot for a column of dummies.
    # A lower-case letter is a column of 10 units whose top slot is a dummy,
    # so that each C1 and C2 group has three columns of 11 and one of 10.
    #
    # Each top plate has a block of its own nine columns, C1 and C2
    # interleaved about one centroid and C3 last, and dummy columns part the
    # blocks. A bottom-plate track couples to the top-plate track of the
    # column on its right, which is then always its own set's top plate of
    # its own side, so C1 and C2 gain alike; only C3 meets a dummy. The n
    # blocks repeat the p blocks twenty columns to the right, so that every
    # coupling of a p plate has its n image. The first array, ordered only
    # for centroids, coupled a top plate to a signal net by up to 2.8 fF
    # more than its image, with a residue offset of 4 mV a clock on the
    # extracted stage (design failures note).
    variable columns "aBbAABBAC.gHhGGHHGI.dEeDDEEDF.jKkJJKKJL"
    variable rows    11

    # letter      bottom   top    set
    variable groups {
        A       {b1p_a    tp_a    a}
        B       {b2p_a    tp_a    a}
        C       {b3p_a    tp_a    a}
        D       {b1n_a    tn_a    a}
        E       {b2n_a    tn_a    a}
        F       {b3n_a    tn_a    a}
        G       {b1p_b    tp_b    b}
        H       {outp     tp_b    b}
        I       {b3p_b    tp_b    b}
        J       {b1n_b    tn_b    b}
        K       {outn     tn_b    b}
        L       {b3n_b    tn_b    b}
    }

    # C3 columns hold three units on the middle rows
    variable small_groups {C F I L}

    variable ports {
        tp_a tn_a b1p_a b2p_a b3p_a b1n_a b2n_a b3n_a
        tp_b tn_b b1p_b outp  b3p_b b1n_b outn  b3n_b vssa
    }

    # buses from the bottom edge up, each p net just below its n image, so
    # that a track running down to its bus crosses the image of every bus
    # that its image crosses; every bus runs the full width of the array
    # with a vssa line between it and the next, so that no two buses couple
    variable bottom_buses {
        b1p_a b1n_a b2p_a b2n_a b3p_a b3n_a b1p_b b1n_b outp outn b3p_b b3n_b
    }
    variable top_buses {tp_a tn_a tp_b tn_b}

    # ------------------------------------------------------------------------
    # Geometry, um
    # ------------------------------------------------------------------------
    # Offsets are from a unit's capm centre. The plate and stub are the
    # generator's; the pitches keep every met3 edge 1.34 um from a foreign
    # capm, which Magic's capm.11 asks of plates on different nets.
    variable pitch_x        5.0
    variable pitch_y        3.6
    variable plate          {-1.2  -1.2   2.66   1.2}
    variable top_track      {-0.805 0.145}
    variable bottom_track   {1.6   3.2}
    variable stub_x         2.4
    variable pad            1.18
    variable top_metal      0.805
    variable bridge         {0.475 -0.3   2.2    0.3}
    variable stub_width     0.6
    variable bus_width      0.6
    variable bus_pitch      1.0
    variable cut            0.4

    # Top-plate buses get a wider pitch, which takes about 11 fF off each
    # summing node.
    variable top_pitch      1.6

    variable first_bottom_bus  1.0
    variable first_top_bus     25.6
    variable ring_row_y        39.6
    variable left_column_x     1.2

    # ------------------------------------------------------------------------
    # Drawing helpers
    # ------------------------------------------------------------------------
    proc internal {value} { return [expr {round($value * 200)}] }

    proc rect {layer x1 y1 x2 y2} {
        box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
        paint $layer
    }

    proc centred {layer x y width height} {
        rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
            [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
    }

    proc slot_x {i} {
        variable pitch_x
        variable left_column_x
        return [expr {$left_column_x + $i * $pitch_x}]
    }

    proc slot_y {j} {
        variable pitch_y
        variable ring_row_y
        return [expr {$ring_row_y + $j * $pitch_y}]
    }

    # one generated cell for each kind, placed again by getcell
    proc place {kind x y name} {
        variable cells
        variable plate
        set left   [internal [expr {$x + [lindex $plate 0]}]]
        set bottom [internal [expr {$y + [lindex $plate 1]}]]
        box values $left $bottom $left $bottom
        if {![info exists cells($kind)]} {
            set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
            dict set params w 2
            dict set params l 2
            dict set params ccov [dict get {unit 100 dummy -20} $kind]
            magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$params
            set cells($kind) [instance list celldef $name]
        } else {
            getcell $cells($kind)
            identify $name
        }
    }

    # active rows of a column; none in a dummy column
    proc span {letter} {
        variable rows
        variable small_groups
        if {$letter eq "."} {
            return [list [expr {$rows + 2}] -1]
        }
        if {[string toupper $letter] in $small_groups} {
            set middle [expr {($rows + 1) / 2}]
            return [list [expr {$middle - 1}] [expr {$middle + 1}]]
        }
        if {[string is lower $letter]} {
            return [list 1 [expr {$rows - 1}]]
        }
        return [list 1 $rows]
    }

    # Top plates leave from their buses through the middle dummy column, in
    # mirror order, so that their ports sit beside the stage's axis; offsets
    # in um from that column's slot, 0.4 um wide, centred 1.7 um from the
    # nearest metal of the columns either side.
    variable top_ports {tp_a -0.1 tp_b 0.7 tn_b 1.5 tn_a 2.3}
    variable top_port_width 0.4

    proc middle_column {} {
        variable columns
        set middle [expr {([string length $columns] - 1) / 2}]
        if {[string index $columns $middle] ne "."} {
            error "the middle column of the capacitor array is not a dummy column"
        }
        return $middle
    }

    # the column that carries a bottom plate's port down to the edge
    proc port_column {net} {
        variable columns
        variable groups
        set middle [expr {[string length $columns] / 2}]
        dict for {letter group} $groups {
            lassign $group bottom top set
            if {$net ne $bottom} continue
            set found {}
            for {set k 0} {$k < [string length $columns]} {incr k} {
                if {[string toupper [string index $columns $k]] ne $letter} continue
                if {$set eq "a" && $k < $middle} { set found $k }
                if {$set eq "b" && $k >= $middle && $found eq ""} { set found $k }
            }
            # a C3 group has one column, in either half
            if {$found eq ""} { set found [string first $letter [string toupper $columns]] }
            return $found
        }
        error "no column for $net"
    }
}

# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------
proc draw_capsets {} {
    foreach name {
        columns rows groups ports bottom_buses top_buses top_track bottom_track
        stub_x pad top_metal bridge plate stub_width bus_width bus_pitch top_pitch cut top_ports top_port_width
        first_bottom_bus first_top_bus cells
    } {
        namespace upvar capsets $name $name
    }

    set caller [lindex [cellname list window] 0]
    set saved_units [units]
    set saved_snap  [snap]
    units internal
    snap internal
    array unset cells

    load capsets
    box values 0 0 [capsets::internal 400] [capsets::internal 200]
    select area
    delete
    select clear

    set count [string length $columns]
    set last  [expr {$count + 1}]
    set top   [expr {$rows + 1}]

    # ------------------------------------------------------------------------
    # Units and dummies
    # ------------------------------------------------------------------------
    array unset dummy
    for {set i 0} {$i <= $last} {incr i} {
        set letter [string index $columns [expr {$i - 1}]]
        if {$i > 0 && $i < $last} { lassign [capsets::span $letter] low high }
        for {set j 0} {$j <= $top} {incr j} {
            set x [capsets::slot_x $i]
            set y [capsets::slot_y $j]
            set dummy($i,$j) [expr {$i == 0 || $i == $last || $j < $low || $j > $high}]
            if {$dummy($i,$j)} {
                capsets::place dummy $x $y dummy_${i}_$j
                lassign $bridge x1 y1 x2 y2
                capsets::rect metal4 [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]
            } else {
                capsets::place unit $x $y unit_${i}_$j
            }
        }
    }

    # ------------------------------------------------------------------------
    # Dummy ring on met3
    # ------------------------------------------------------------------------
    # Neighbouring dummies merge into solid met3, corners included. A gap left
    # between two merged areas wider than 3 um trips Magic's met3.3c halo
    # check even though the metal is one piece.
    lassign $plate left bottom right up
    for {set i 0} {$i <= $last} {incr i} {
        set x      [capsets::slot_x $i]
        set x_next [capsets::slot_x [expr {$i + 1}]]
        for {set j 0} {$j <= $top} {incr j} {
            if {!$dummy($i,$j)} continue
            set y      [capsets::slot_y $j]
            set y_next [capsets::slot_y [expr {$j + 1}]]
            set east  [expr {$i < $last && $dummy([expr {$i + 1}],$j)}]
            set north [expr {$j < $top && $dummy($i,[expr {$j + 1}])}]
            if {$east} {
                capsets::rect metal3 [expr {$x + $right}] [expr {$y + $bottom}] \
                    [expr {$x_next + $left}] [expr {$y + $up}]
            }
            if {$north} {
                capsets::rect metal3 [expr {$x + $left}] [expr {$y + $up}] \
                    [expr {$x + $right}] [expr {$y_next + $bottom}]
            }
            if {$east && $north && $dummy([expr {$i + 1}],[expr {$j + 1}])} {
                capsets::rect metal3 [expr {$x + $right}] [expr {$y + $up}] \
                    [expr {$x_next + $left}] [expr {$y_next + $bottom}]
            }
        }
    }

    # ------------------------------------------------------------------------
    # Buses
    # ------------------------------------------------------------------------
    set bus_y {}
    set position 0
    foreach net $bottom_buses {
        dict set bus_y $net [expr {$first_bottom_bus + 2 * $position * $bus_pitch}]
        incr position
    }
    set position 0
    foreach net $top_buses {
        dict set bus_y $net [expr {$first_top_bus + 2 * $position * $top_pitch}]
        incr position
    }

    set top_x [expr {([lindex $top_track 0] + [lindex $top_track 1]) / 2.0}]
    array unset reach
    for {set k 0} {$k < $count} {incr k} {
        set letter [string index $columns $k]
        if {$letter eq "."} continue
        lassign [dict get $groups [string toupper $letter]] bottom_net top_net
        set x [capsets::slot_x [expr {$k + 1}]]
        lappend reach($bottom_net) [expr {$x + $stub_x}]
        lappend reach($top_net)    [expr {$x + $top_x}]
    }
    # every bus spans the array, so that tp and tn load alike and every
    # track that runs down past a bus crosses it
    set all_columns {}
    foreach net [concat $bottom_buses $top_buses] { lappend all_columns {*}$reach($net) }
    foreach net [concat $bottom_buses $top_buses] { set reach($net) $all_columns }

    set bus_right 0
    dict for {net y} $bus_y {
        set xs [lsort -real $reach($net)]
        set bus_right [expr {max($bus_right, [lindex $xs end] + 0.5)}]
        capsets::rect metal3 [expr {[lindex $xs 0] - 0.5}] [expr {$y - $bus_width / 2}] \
            [expr {[lindex $xs end] + 0.5}] [expr {$y + $bus_width / 2}]
    }

    # vssa lines between the buses, and above and below the top-plate
    # buses, tied to the vssa port stub at the left
    set vssa_x [expr {[capsets::slot_x 0] + $stub_x}]
    set shields {}
    for {set k 1} {$k < [llength $bottom_buses]} {incr k} {
        lappend shields [expr {$first_bottom_bus + (2 * $k - 1) * $bus_pitch}]
    }
    for {set k 0} {$k <= [llength $top_buses]} {incr k} {
        lappend shields [expr {$first_top_bus + (2 * $k - 1) * $top_pitch}]
    }
    foreach y $shields {
        capsets::rect metal3 [expr {$vssa_x - 0.3}] [expr {$y - $bus_width / 2}] \
            $bus_right [expr {$y + $bus_width / 2}]
        capsets::centred via3 $vssa_x $y $cut $cut
    }

    # ------------------------------------------------------------------------
    # Column tracks
    # ------------------------------------------------------------------------
    set port_columns {}
    foreach net [lrange $ports 0 end-1] {
        if {$net in $top_buses} continue
        dict lappend port_columns [capsets::port_column $net] $net
    }

    set half_pad [expr {$pad / 2}]
    for {set k 0} {$k < $count} {incr k} {
        set letter [string index $columns $k]
        if {$letter eq "."} continue
        lassign [dict get $groups [string toupper $letter]] bottom_net top_net
        lassign [capsets::span $letter] low high
        set x [capsets::slot_x [expr {$k + 1}]]
        set leaving [expr {[dict exists $port_columns $k] ? [dict get $port_columns $k] : {}}]

        # top plates
        set top_y [dict get $bus_y $top_net]
        set foot  [expr {$top_y - $bus_width / 2}]
        capsets::rect metal4 [expr {$x + [lindex $top_track 0]}] $foot \
            [expr {$x + [lindex $top_track 1]}] [expr {[capsets::slot_y $high] + $top_metal}]
        capsets::centred via3 [expr {$x + $top_x}] $top_y $cut $cut

        # bottom plates
        set bottom_y [dict get $bus_y $bottom_net]
        set stub     [expr {$x + $stub_x}]
        capsets::rect metal5 [expr {$x + [lindex $bottom_track 0]}] [expr {$bottom_y - $half_pad - 0.12}] \
            [expr {$x + [lindex $bottom_track 1]}] [expr {[capsets::slot_y $high] + $half_pad + 0.12}]
        for {set j $low} {$j <= $high} {incr j} {
            capsets::centred metal4 $stub [capsets::slot_y $j] $pad $pad
            capsets::centred via4   $stub [capsets::slot_y $j] $pad $pad
        }
        capsets::centred metal4 $stub $bottom_y $pad $pad
        capsets::centred via3   $stub $bottom_y $cut $cut
        capsets::centred via4   $stub $bottom_y $pad $pad
        if {$bottom_net in $leaving} {
            capsets::rect metal4 [expr {$stub - $stub_width / 2}] 0 \
                [expr {$stub + $stub_width / 2}] $bottom_y
        }
    }

    # vssa leaves from the stub of the lower left dummy, exactly as wide as
    # the stub to avoid a notch against the dummy's bridge
    capsets::rect metal4 [expr {$vssa_x - 0.24}] 0 [expr {$vssa_x + 0.24}] [capsets::slot_y 0]

    # top-plate ports: met4 from each bus down to the edge in the middle
    # dummy column, where no other track runs below the array
    set middle_x [capsets::slot_x [expr {[capsets::middle_column] + 1}]]
    dict for {net offset} $top_ports {
        set x [expr {$middle_x + $offset}]
        set y [dict get $bus_y $net]
        capsets::rect metal4 [expr {$x - $top_port_width / 2}] 0 [expr {$x + $top_port_width / 2}] \
            [expr {$y + $bus_width / 2}]
        capsets::centred via3 $x $y $cut $cut
    }

    # ------------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------------
    set index 1
    foreach net $ports {
        if {$net eq "vssa"} {
            set x1 [expr {$vssa_x - 0.24}]
            set x2 [expr {$vssa_x + 0.24}]
        } elseif {$net in $top_buses} {
            set x  [expr {$middle_x + [dict get $top_ports $net]}]
            set x1 [expr {$x - $top_port_width / 2}]
            set x2 [expr {$x + $top_port_width / 2}]
        } else {
            set x [capsets::slot_x [expr {[capsets::port_column $net] + 1}]]
            set x1 [expr {$x + $stub_x - $stub_width / 2}]
            set x2 [expr {$x + $stub_x + $stub_width / 2}]
        }
        capsets::rect metal4 $x1 0 $x2 0.5
        label $net center metal4
        port make $index
        incr index
    }

    select clear
    units {*}$saved_units
    snap $saved_snap
    if {$caller ne "(UNNAMED)" && $caller ne "capsets"} { load $caller }
    return capsets
}
