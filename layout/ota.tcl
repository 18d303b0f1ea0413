# ----------------------------------------------------------------------------
# ota.tcl    Folded-cascode OTA drawn from kit device generators
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# The cell is drawn in two device rows, NMOS above the vssa rail and PMOS
# below the vdda rail, with a channel between them. Each row has its own
# half of the channel, one met3 track per net, and every source, drain and
# gate drops straight to its track on met2. A net with a track in both
# halves is joined by a met4 strap at the left end, where the ports also
# leave the cell on met3. Unit capacitors sit on met3 and met4 over the
# rows and reach their tracks on met4 risers.
#
# Widths are per finger. A device is drawn as the given number of unit
# instances, so that matched devices can be interleaved, and a letter
# pattern places them: A is the first device of an item, B the second, and
# a dot leaves one unit slot empty.

namespace eval ota {
    variable devices {
        name    model          drain  gate     source bulk  w     l     nf units
        xmbp    pfet_01v8      ibp    ibp      vdda   vdda  5.4   1     1  1
        xmbn    nfet_01v8      ibn    ibn      vssa   vssa  6     2     1  1
        xmbcn   pfet_01v8      vcasn  ibp      vdda   vdda  6     2     1  1
        xmcn1   nfet_01v8      vcasn  vcasn    ncs    vssa  2.25  1     1  1
        xmcn2   nfet_01v8      ncs    vcasn    vssa   vssa  1.26  2     1  1
        xmbcp   nfet_01v8      vcasp  ibn      vssa   vssa  1.5   2     1  1
        xmcp1   pfet_01v8_lvt  vcasp  vcasp    pcs    vdda  1.5   1     1  1
        xmcp2   pfet_01v8      pcs    vcasp    vdda   vdda  4.5   1     1  1
        xmbr    nfet_01v8      vbref  ibn      vssa   vssa  3     2     1  1
        xmref   pfet_01v8      vbref  vbref    vdda   vdda  5.4   1     1  1
        xmtail  pfet_01v8      tail   ibp      vdda   vdda  5.4   1     8  1
        xminp   pfet_01v8_lvt  foldp  inp      tail   tail  5     0.5   2  4
        xminn   pfet_01v8_lvt  foldn  inn      tail   tail  5     0.5   2  4
        xmsnkp  nfet_01v8      foldp  ibn      vssa   vssa  6     2     1  7
        xmsnkn  nfet_01v8      foldn  ibn      vssa   vssa  6     2     1  7
        xmncp   nfet_01v8      outp   vcasn    foldp  vssa  7.5   1     2  2
        xmncn   nfet_01v8      outn   vcasn    foldn  vssa  7.5   1     2  2
        xmpcp   pfet_01v8_lvt  outp   vcasp    topp   vdda  6.75  1     2  4
        xmpcn   pfet_01v8_lvt  outn   vcasp    topn   vdda  6.75  1     2  4
        xmtopp  pfet_01v8      topp   ibp      vdda   vdda  5.4   1     1  1
        xmtopn  pfet_01v8      topn   ibp      vdda   vdda  5.4   1     1  1
        xmcmp   pfet_01v8      topp   cmctl    vdda   vdda  5.4   1     2  2
        xmcmn   pfet_01v8      topn   cmctl    vdda   vdda  5.4   1     2  2
        xsop_n  nfet_01v8_lvt  outp   cmout    csp    vssa  1     0.15  1  1
        xsrp_n  nfet_01v8_lvt  vcm    cmref    csp    vssa  1     0.15  1  1
        xson_n  nfet_01v8_lvt  outn   cmout    csn    vssa  1     0.15  1  1
        xsrn_n  nfet_01v8_lvt  vcm    cmref    csn    vssa  1     0.15  1  1
        xsop_p  pfet_01v8_lvt  outp   cmout_b  csp    vdda  1     0.35  1  1
        xsrp_p  pfet_01v8_lvt  vcm    cmref_b  csp    vdda  1     0.35  1  1
        xson_p  pfet_01v8_lvt  outn   cmout_b  csn    vdda  1     0.35  1  1
        xsrn_p  pfet_01v8_lvt  vcm    cmref_b  csn    vdda  1     0.35  1  1
        xscp_n  nfet_01v8      cmctl  cmout    crp    vssa  0.42  0.15  1  1
        xsbp_n  nfet_01v8      vbref  cmref    crp    vssa  0.42  0.15  1  1
        xscn_n  nfet_01v8      cmctl  cmout    crn    vssa  0.42  0.15  1  1
        xsbn_n  nfet_01v8      vbref  cmref    crn    vssa  0.42  0.15  1  1
        xscp_p  pfet_01v8      cmctl  cmout_b  crp    vdda  0.42  0.15  1  1
        xsbp_p  pfet_01v8      vbref  cmref_b  crp    vdda  0.42  0.15  1  1
        xscn_p  pfet_01v8      cmctl  cmout_b  crn    vdda  0.42  0.15  1  1
        xsbn_p  pfet_01v8      vbref  cmref_b  crn    vdda  0.42  0.15  1  1
    }

    # MIM capacitors, top plate first
    variable capacitors {
        name    top   bottom  w   l   units
        xccp    outp  cmctl   2   2   10
        xccn    outn  cmctl   2   2   10
        xcsp    csp   crp     2   2   5
        xcsn    csn   crn     2   2   5
    }

    variable nmos_row {
        {ABCD                xsop_n xsrp_n xson_n xsrn_n}
        {ABCD                xscp_n xsbp_n xscn_n xsbn_n}
        {A                   xmbn}
        {A                   xmbr}
        {A                   xmbcp}
        {A                   xmcn1}
        {A                   xmcn2}
        {ABBA                xmncp xmncn}
        {BAABBAA.BBAABBA     xmsnkp xmsnkn}
    }

    variable pmos_row {
        {ABCD                xsop_p xsrp_p xson_p xsrn_p}
        {ABCD                xscp_p xsbp_p xscn_p xsbn_p}
        {A                   xmbp}
        {A                   xmref}
        {A                   xmbcn}
        {A                   xmcp2}
        {A                   xmcp1}
        {A                   xmtail}
        {ABBAABBA            xminp xminn}
        {ABBAABBA            xmpcp xmpcn}
        {ABBA                xmcmp xmcmn}
        {AB                  xmtopp xmtopn}
    }

    # unit capacitors over the rows
    variable nmos_caps  {PNNPPNNPPNNPPNNPPNNP  xccp xccn}
    variable pmos_caps  {PNNPN.PPNPN           xcsp xcsn}

    # tracks, from the row outwards; a dash keeps a track free, so that the
    # outputs and the inputs have no neighbour that moves with the other
    # side (the input beside the far fold node read 9.3 fF against 1.1 fF
    # on the extracted stage, and the swing missed; design failures note)
    variable nmos_tracks {
        outp foldp - foldn outn - vcasn ncs ibn vcasp vbref cmout cmref vcm
        csp csn crp crn cmctl
    }
    variable pmos_tracks {
        outn - - outp topp topn foldp foldn - inp tail inn - vbref pcs vcasp
        vcasn ibp cmout_b cmref_b vcm csn csp crn crp cmctl
    }

    # signal ports: net, channel half and edge
    variable ports {
        inp      pmos  left
        inn      pmos  left
        ibp      pmos  left
        cmout_b  pmos  left
        cmref_b  pmos  left
        outn     pmos  left
        outp     nmos  left
        vcm      nmos  left
        ibn      nmos  left
        cmout    nmos  left
        cmref    nmos  left
    }
}

# ----------------------------------------------------------------------------
# Drawing helpers shared with the comparator
# ----------------------------------------------------------------------------

namespace eval drawn {
    variable rules {
        pitch    0.8
        strap    2.0
        track    0.5
        riser    0.4
        gap      0.8
        wellgap  2.2
        wellhang 0.265
    }
}

proc drawn::rule {name} {
    variable rules
    return [dict get $rules $name]
}

proc drawn::unit {value} {
    return [expr {int(round($value * 200.0))}]
}

proc drawn::rect {layer x1 y1 x2 y2} {
    box values [unit [expr {min($x1, $x2)}]] [unit [expr {min($y1, $y2)}]] \
        [unit [expr {max($x1, $x2)}]] [unit [expr {max($y1, $y2)}]]
    paint $layer
}

proc drawn::square {layer x y size {height ""}} {
    if {$height eq ""} {
        set height $size
    }
    set half [expr {$size / 2.0}]
    set rise [expr {$height / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $rise}] \
        [expr {$x + $half}] [expr {$y + $rise}]
}

# A via with the metal around it stretched along y, where Magic and the
# kit deck want more enclosure on one pair of sides.
proc drawn::via {type x y} {
    switch $type {
        via1 {
            square metal1 $x $y 0.26 0.32
            square metal2 $x $y 0.26 0.32
            square via1 $x $y 0.26
        }
        via2 {
            square metal2 $x $y 0.28 0.38
            square metal3 $x $y 0.38
            square via2 $x $y 0.28
        }
        via3 {
            square metal3 $x $y 0.4
            square metal4 $x $y 0.5
            square via3 $x $y 0.32
        }
    }
}

# Table text to a dict of rows keyed by the first column.
proc drawn::table {text} {
    set lines [lmap line [split [string trim $text] \n] {string trim $line}]
    set header [lindex $lines 0]
    set rows [dict create]
    foreach line [lrange $lines 1 end] {
        if {$line eq ""} continue
        set row [dict create]
        foreach key $header value $line {
            dict set row $key $value
        }
        dict set rows [lindex $line 0] $row
    }
    return $rows
}

# Generator outline of one MOS unit: guard ring pitch, finger pitch and
# gate contact offset, following the kit's mos_draw rules.
proc drawn::outline {model w l nf} {
    set gate_offset [expr {[string match p* $model] ? 0.32 : 0.275}]
    set length $l
    if {$nf > 1 && $length < 0.185} {
        set length 0.185
    }
    set finger [expr {$length + 0.29}]
    set width  [expr {$nf * $finger + 1.14}]
    set height [expr {$w + 2 * $gate_offset + 1.02}]
    return [list $width $height $finger $gate_offset]
}

# Start a cell: the vertical plan of rails, rows and channel halves, the
# left margin, and the state of the wiring. Straps between the halves go
# in a column at the left edge, or inline, over the span that the net
# already covers. Groups list matched nets in mirrored order.
proc drawn::begin {cell devices nmos_tracks pmos_tracks {straps left} {groups {}}} {
    variable state
    set saved [list [units] [snap]]
    load $cell
    units internal
    snap internal

    set tallest {nmos 0 pmos 0}
    dict for {name device} $devices {
        dict with device {}
        set half [expr {[string match n* $model] ? "nmos" : "pmos"}]
        set height [lindex [outline $model $w $l $nf] 1]
        dict set tallest $half [expr {max([dict get $tallest $half], $height)}]
    }
    set pitch     [rule pitch]
    set rail      0.615
    set nmos_edge 0.5
    set nmos_base [expr {$nmos_edge + [dict get $tallest nmos] + $pitch}]
    set pmos_low  [expr {$nmos_base + ([llength $nmos_tracks] - 1) * $pitch + 1.2}]
    set pmos_base [expr {$pmos_low + ([llength $pmos_tracks] - 1) * $pitch}]
    set pmos_edge [expr {$pmos_base + $pitch + [dict get $tallest pmos]}]
    set top       [expr {$pmos_edge + 0.5}]

    set column 0
    foreach net [split [join $nmos_tracks /] /] {
        if {$straps eq "left" && $net ne "-" && $net in [split [join $pmos_tracks /] /]} {
            incr column
        }
    }
    set state [dict create cell $cell extents {} saved $saved \
        nmos $nmos_tracks pmos $pmos_tracks rail $rail top $top \
        nmos_edge $nmos_edge nmos_base $nmos_base nmos_rail vssa \
        pmos_edge $pmos_edge pmos_base $pmos_base pmos_rail vdda \
        nmos_rail_y [expr {$rail / 2.0}] pmos_rail_y [expr {$top - 0.3}] \
        nmos_middle [expr {$nmos_edge + [dict get $tallest nmos] / 2.0}] \
        pmos_middle [expr {$pmos_edge - [dict get $tallest pmos] / 2.0}] \
        straps $straps strap_x 1.2 left [expr {1.7 + $column * 1.0}] \
        groups $groups]
}

proc drawn::get {key} {
    variable state
    return [dict get $state $key]
}

# Index of the track of a net in one half, or -1. Nets joined by a slash
# share one track and must keep their spans apart.
proc drawn::track_index {half net} {
    variable state
    set index 0
    foreach entry [dict get $state $half] {
        if {$net in [split $entry /]} {
            return $index
        }
        incr index
    }
    return -1
}

proc drawn::track_y {half net} {
    variable state
    set index [track_index $half $net]
    if {$index < 0} {
        error "net $net has no track in the $half half"
    }
    set base [dict get $state ${half}_base]
    if {$half eq "nmos"} {
        return [expr {$base + $index * [rule pitch]}]
    }
    return [expr {$base - $index * [rule pitch]}]
}

proc drawn::reach {half net x} {
    variable state
    set key "$half $net"
    if {[dict exists $state extents $key]} {
        lassign [dict get $state extents $key] low high
        set low  [expr {min($low, $x)}]
        set high [expr {max($high, $x)}]
    } else {
        set low $x
        set high $x
    }
    dict set state extents $key [list $low $high]
}

# Vertical met2 from a via1 at (x, y) to the rail or to the net's track.
proc drawn::drop {half net x y} {
    variable state
    via via1 $x $y
    if {$net eq [dict get $state ${half}_rail]} {
        set end [dict get $state ${half}_rail_y]
        via via1 $x $end
    } else {
        set end [track_y $half $net]
        via via2 $x $end
        reach $half $net $x

        # A drop to a net of a matched group runs on past the group's last
        # track, so that every drop of the group crosses every other track
        # of it and both sides couple alike.
        foreach group [dict get $state groups] {
            if {$net ni $group} {
                continue
            }
            set far $end
            foreach member $group {
                if {[track_index $half $member] >= 0} {
                    set y_member [track_y $half $member]
                    if {abs($y_member - $y) > abs($far - $y)} {
                        set far $y_member
                    }
                }
            }
            set end [expr {$far + ($far > $y ? 1 : -1) * [rule pitch] / 2.0}]
        }
    }
    rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $end
}

# One MOS unit centred at (xc, yc), wired to rail and tracks.
proc drawn::mos {half name unit device xc yc side} {
    variable state
    dict with device {}
    lassign [outline $model $w $l $nf] width height finger gate_offset
    set rail [dict get $state ${half}_rail]

    set params [sky130::sky130_fd_pr__${model}_defaults]
    dict set params w $w
    dict set params l $l
    dict set params nf $nf
    dict set params viagb [expr {$half eq "nmos" || $bulk ne $rail ? 70 : 0}]
    dict set params viagt [expr {$half eq "pmos" && $bulk eq $rail ? 70 : 0}]
    box values [unit [expr {$xc - $width / 2.0}]] \
        [unit [expr {$yc - $height / 2.0}]] \
        [unit [expr {$xc - $width / 2.0}]] [unit [expr {$yc - $height / 2.0}]]
    magic::gencell sky130::sky130_fd_pr__$model ${name}_$unit {*}$params

    # source and drain columns, drain first from the pickup side
    set inward [expr {$half eq "nmos" ? 1 : -1}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$xc + $side * ($k - $nf / 2.0) * $finger}]
        set net [expr {$k % 2 ? $source : $drain}]
        set toward [expr {$net eq $rail ? -$inward : $inward}]
        drop $half $net $x [expr {$yc + $toward * ($w / 2.0 - 0.16)}]
    }

    # gate strap on the channel side, picked up beside the first column
    set y [expr {$yc + $inward * ($w / 2.0 + $gate_offset)}]
    set x [expr {$xc - $side * ($nf / 2.0 * $finger + 0.68)}]
    set pad [expr {max($l / 2.0 - 0.02, 0.115)}]
    set far [expr {$xc + $side * (($nf / 2.0 - 0.5) * $finger + $pad)}]
    rect metal1 [expr {$x - $side * 0.13}] [expr {$y - 0.115}] $far [expr {$y + 0.115}]
    drop $half $gate $x $y

    # The far gate contacts get a strap too, as a lone contact pad is
    # under the minimum metal1 area.
    set y [expr {$yc - $inward * ($w / 2.0 + $gate_offset)}]
    set reach [expr {max($pad, 0.25)}]
    rect metal1 [expr {$xc - ($nf / 2.0 - 0.5) * $finger - $reach}] [expr {$y - 0.115}] \
        [expr {$xc + ($nf / 2.0 - 0.5) * $finger + $reach}] [expr {$y + 0.115}]
}

# One row of items, left to right from x. A device may be split over
# several items, and a pattern that starts with a tilde draws its units
# mirrored, gate pickup on the right. Returns the right end.
proc drawn::row {half items devices x} {
    variable state
    set rail [dict get $state ${half}_rail]
    set edge [dict get $state ${half}_edge]
    set previous ""
    set wells {}
    set count [dict create]
    foreach item $items {
        set pattern [lindex $item 0]
        set side 1
        if {[string index $pattern 0] eq "~"} {
            set pattern [string range $pattern 1 end]
            set side -1
        }
        set names [lrange $item 1 end]
        set lead [dict get $devices [lindex $names 0]]
        set bulk [dict get $lead bulk]
        lassign [outline [dict get $lead model] [dict get $lead w] \
            [dict get $lead l] [dict get $lead nf]] width height
        if {$previous ne ""} {
            set x [expr {$x + ($bulk ne $previous ? [rule wellgap] : [rule gap])}]
        }
        set start $x
        set yc [expr {$half eq "nmos" ? $edge + $height / 2.0 : $edge - $height / 2.0}]
        foreach letter [split $pattern ""] {
            if {$letter ne "."} {
                set name [lindex $names [expr {[scan $letter %c] - 65}]]
                dict incr count $name
                mos $half $name [dict get $count $name] \
                    [dict get $devices $name] [expr {$x + $width / 2.0}] $yc $side
            }
            set x [expr {$x + $width}]
        }

        # A well of its own is tied by the ring side facing the channel,
        # picked up right of the item, and kept clear of the rail's well.
        if {$bulk ne $rail} {
            set y [expr {$yc - $height / 2.0}]
            rect metal1 $start [expr {$y - 0.115}] [expr {$x + 1.2}] [expr {$y + 0.115}]
            drop $half $bulk [expr {$x + 0.9}] $y
        }

        # one well over each run of items on the same bulk
        if {$bulk ne $previous} {
            lappend wells [list $start $x $height]
        } else {
            lassign [lindex $wells end] low - tallest
            lset wells end [list $low $x [expr {max($tallest, $height)}]]
        }
        set previous $bulk
    }
    dict for {name placed} $count {
        if {$placed != [dict get $devices $name units]} {
            error "$name: the $half row places $placed units"
        }
    }
    if {$half eq "pmos"} {
        set hang [rule wellhang]
        foreach well $wells {
            lassign $well low high tallest
            rect nwell [expr {$low - $hang}] [expr {$edge - $tallest - $hang}] \
                [expr {$high + $hang}] [expr {$edge + $hang}]
        }
    }
    return $x
}

# Unit MIM capacitors in a row, each plate on its own met4 riser to its
# track. Letters pick the capacitor name, in the order of the names.
proc drawn::cap_row {half pattern names capacitors x yc {shared ""}} {
    set pitch [expr {$shared eq "" ? 5.2 : 4.2}]
    set count [dict create]
    set bottoms {}
    foreach letter [split $pattern ""] {
        set xc [expr {$x + 1.93}]
        if {$letter ne "."} {
            set name [lindex $names [expr {[string first $letter "PN"]}]]
            set cap [dict get $capacitors $name]
            dict incr count $name
            set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
            dict set params w 2
            dict set params l 2
            box values [unit [expr {$xc - 1.93}]] [unit [expr {$yc - 1.2}]] \
                [unit [expr {$xc - 1.93}]] [unit [expr {$yc - 1.2}]]
            magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 \
                ${name}[dict get $count $name] {*}$params
            riser $half [dict get $cap top] [expr {$xc - 0.73}] $yc
            if {$shared eq ""} {
                riser $half [dict get $cap bottom] [expr {$xc + 1.67}] $yc
            }
            lappend bottoms $xc
        }
        set x [expr {$x + $pitch}]
    }

    # Plates of a shared bottom net are joined on met3 and picked up once.
    if {$shared ne ""} {
        rect metal3 [expr {[lindex $bottoms 0] - 1.93}] [expr {$yc - 1.2}] \
            [expr {[lindex $bottoms end] + 1.93}] [expr {$yc + 1.2}]
        set middle [lindex $bottoms [expr {[llength $bottoms] / 2}]]
        riser $half $shared [expr {$middle + 1.67}] $yc
    }
    foreach name $names {
        if {[dict get $count $name] != [dict get $capacitors $name units]} {
            error "$name: pattern $pattern does not place every unit"
        }
    }
    return $x
}

proc drawn::riser {half net x y} {
    set end [track_y $half $net]
    set half_width [expr {[rule riser] / 2.0}]
    rect metal4 [expr {$x - $half_width}] $y [expr {$x + $half_width}] $end
    via via3 $x $end
    reach $half $net $x
}

# True if a strap span from low to high comes within its keep-out, or
# within that of a strap already taken, given as x and keep-out pairs.
proc drawn::crowded {taken low high keep} {
    foreach {other room} $taken {
        set room [expr {max($room, $keep)}]
        if {$other > $low - $room && $other < $high + $room} {
            return 1
        }
    }
    return 0
}

# Tracks, straps between the halves, rails and the edge ports. A matched
# group lists its nets in mirrored order. Mirrored nets get the same track
# span, and inline the group's straps stand together in that order, four
# times as far from other straps, so that neighbours couple to both sides
# alike. Returns the size of the cell.
proc drawn::finish {ports right} {
    variable state
    set groups [dict get $state groups]
    set shared [lmap net [split [join [dict get $state nmos] /] /] {
        expr {$net ne "-" && [track_index pmos $net] >= 0 ? $net : [continue]}
    }]
    # Straps
    set taken {}
    set placed {}
    foreach net $shared {
        if {$net in $placed} {
            continue
        }
        set members [list $net]
        set keep [rule strap]
        foreach group $groups {
            if {$net in $group} {
                set members [lmap member $group {
                    expr {$member in $shared ? $member : [continue]}
                }]
                set keep [expr {4 * [rule strap]}]
            }
        }
        if {[dict get $state straps] eq "left"} {
            set x [expr {[dict get $state strap_x] + [llength $placed] * 1.0}]
        } else {
            set spans {}
            foreach member $members {
                foreach half {nmos pmos} {
                    if {[dict exists $state extents "$half $member"]} {
                        lappend spans [dict get $state extents "$half $member"]
                    }
                }
            }
            set low  [tcl::mathfunc::max {*}[lmap span $spans {lindex $span 0}]]
            set high [tcl::mathfunc::min {*}[lmap span $spans {lindex $span 1}]]
            set last [expr {([llength $members] - 1) * [rule strap]}]
            set x [expr {round(($low + $high - $last) * 50.0) / 100.0}]
            while {[crowded $taken $x [expr {$x + $last}] $keep]} {
                set x [expr {$x + 1.0}]
            }
        }
        foreach member $members {
            lappend taken $x $keep
            lappend placed $member
            set low  [track_y nmos $member]
            set high [track_y pmos $member]
            rect metal4 [expr {$x - 0.2}] $low [expr {$x + 0.2}] $high
            foreach y [list $low $high] {
                via via3 $x $y
            }
            reach nmos $member $x
            reach pmos $member $x
            set x [expr {$x + ([dict get $state straps] eq "left" ? 1.0 : [rule strap])}]
        }
    }
    # Spans of ports and of mirrored nets
    foreach {net half side} $ports {
        reach $half $net [expr {$side eq "left" ? 0.25 : $right - 0.25}]
    }
    foreach group $groups {
        foreach net $group partner [lreverse $group] {
            foreach half {nmos pmos} {
                set keys [list "$half $net" "$half $partner"]
                if {[dict exists $state extents [lindex $keys 0]] &&
                        [dict exists $state extents [lindex $keys 1]]} {
                    foreach span [lmap key $keys {dict get $state extents $key}] {
                        reach $half $net [lindex $span 0]
                        reach $half $net [lindex $span 1]
                    }
                }
            }
        }
    }
    # Tracks
    foreach half {nmos pmos} {
        foreach entry [dict get $state $half] {
            set spans {}
            foreach net [split $entry /] {
                if {[dict exists $state extents "$half $net"]} {
                    lappend spans [dict get $state extents "$half $net"]
                }
            }
            set spans [lsort -real -index 0 $spans]
            foreach before [lrange $spans 0 end-1] after [lrange $spans 1 end] {
                if {[lindex $after 0] - [lindex $before 1] < 1.0} {
                    error "the nets of track $entry overlap in the $half half"
                }
            }
        }
    }
    dict for {key span} [dict get $state extents] {
        lassign $key half net
        lassign $span low high
        set y [track_y $half $net]
        set half_width [expr {[rule track] / 2.0}]
        rect metal3 [expr {$low - 0.25}] [expr {$y - $half_width}] \
            [expr {$high + 0.25}] [expr {$y + $half_width}]
    }
    foreach {net half side} $ports {
        set y [track_y $half $net]
        set x [expr {$side eq "left" ? 0 : $right - 0.5}]
        port_label $net metal3 $x [expr {$y - 0.25}] [expr {$x + 0.5}] [expr {$y + 0.25}]
    }

    # Rails and supply ports
    set rail [dict get $state rail]
    set top [dict get $state top]
    rect metal1 0 0 $right $rail
    rect metal1 0 [expr {[dict get $state pmos_edge] - 0.115}] $right $top
    port_label vssa metal1 0 0 0.5 $rail
    port_label vdda metal1 0 [expr {$top - 0.5}] 0.5 $top

    lassign [dict get $state saved] units snap
    snap $snap
    units {*}$units
    return [list [format %.2f $right] [format %.2f $top]]
}

proc drawn::port_label {net layer x1 y1 x2 y2} {
    box values [unit $x1] [unit $y1] [unit $x2] [unit $y2]
    label $net c $layer
    port make
}

# ----------------------------------------------------------------------------
# OTA
# ----------------------------------------------------------------------------

proc draw_ota {} {
    set devices    [drawn::table $ota::devices]
    set capacitors [drawn::table $ota::capacitors]
    drawn::begin ota $devices $ota::nmos_tracks $ota::pmos_tracks

    # Rows and unit capacitors
    set left [drawn::get left]
    set nmos_end [drawn::row nmos $ota::nmos_row $devices $left]
    set pmos_end [drawn::row pmos $ota::pmos_row $devices $left]
    set nmos_caps_end [drawn::cap_row nmos [lindex $ota::nmos_caps 0] \
        [lrange $ota::nmos_caps 1 end] $capacitors [expr {$left + 2.0}] \
        [drawn::get nmos_middle] cmctl]
    set pmos_caps_end [drawn::cap_row pmos [lindex $ota::pmos_caps 0] \
        [lrange $ota::pmos_caps 1 end] $capacitors [expr {$left + 2.0}] \
        [drawn::get pmos_middle]]
    set end [expr {max($nmos_end, $pmos_end, $nmos_caps_end, $pmos_caps_end)}]

    return [drawn::finish $ota::ports [expr {$end + 2.0}]]
}
