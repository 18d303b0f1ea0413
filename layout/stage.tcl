# ----------------------------------------------------------------------------
# stage.tcl    Drawn residue stage, switches, drivers and wiring
# ----------------------------------------------------------------------------

# Coordinates are Magic internal units of 5 nm. Transistor terminals reach
# their nets on metal2 columns, the nets run on metal3 tracks in a control
# channel above the switch row and a signal channel below it, and metal4
# carries the sub-cells' ports and the nets that cross the row.

set layout_dir [file dirname [file normalize [info script]]]
set gds_path   [file join [file dirname $layout_dir] build gds stage.gds]

units internal
snap internal
drc off
crashbackups stop

# ----------------------------------------------------------------------------
# Sub-cells
# ----------------------------------------------------------------------------
# Each sub-cell is drawn by its own script, which defines draw_NAME.
set parts {capsets ota comparator}
foreach part $parts {
    source [file join $layout_dir $part.tcl]
    if {[info commands ::draw_$part] eq ""} {
        error "layout/$part.tcl defines no draw_$part"
    }
}

namespace eval stage {

    # ------------------------------------------------------------------------
    # Drawing rules
    # ------------------------------------------------------------------------
    proc um {value} { return [expr {round($value * 200)}] }

    variable track_width   [um 0.34]
    variable track_pitch   [um 0.70]
    variable supply_width  [um 1.00]
    variable column_width  [um 0.26]
    variable riser_width   [um 0.40]
    variable riser_space   [um 0.30]

    proc rect {layer x1 y1 x2 y2} {
        if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
        if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
        box values $x1 $y1 $x2 $y2
        paint $layer
    }

    proc centred {layer x y width height} {
        set hw [expr {$width / 2}]
        set hh [expr {$height / 2}]
        rect $layer [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
    }

    # contacts and their pads
    proc mcon {x y} {
        centred metal1 $x $y 52 64
        centred viali  $x $y 34 34
    }

    proc via1 {x y} {
        centred metal1 $x $y 52 64
        centred metal2 $x $y 52 64
        centred via1   $x $y 52 52
    }

    proc via2 {x y} {
        centred metal2 $x $y 56 74
        centred metal3 $x $y 68 68
        centred via2   $x $y 56 56
    }

    proc via3 {x y} {
        centred metal3 $x $y 76 64
        centred metal4 $x $y 80 80
        centred via3   $x $y 64 64
    }

    # ------------------------------------------------------------------------
    # Connections
    # ------------------------------------------------------------------------
    # A drop is a metal2 column from a via1 down to its net's track in the
    # signal channel, a rise one up to the control channel. A riser is a
    # metal4 column from a point to its net's track in the named channel.
    variable drops  {}
    variable rises  {}
    variable risers {}

    proc drop {net x y} {
        variable drops
        lappend drops [list $net $x $y]
    }

    proc rise {net x y} {
        variable rises
        lappend rises [list $net $x $y]
    }

    proc riser {net x y channel} {
        variable risers
        lappend risers [list $net $x $y $channel]
    }

    # ------------------------------------------------------------------------
    # Devices
    # ------------------------------------------------------------------------
    # Every transistor is the kit's generator with one finger, a guard ring
    # and its gate contacted at the top only, which leaves the bottom of both
    # diffusion strips free for the drops.
    variable device_cells
    array set device_cells {}

    proc device_cell {model w l} {
        variable device_cells
        set key "$model $w $l"
        if {[info exists device_cells($key)]} { return $device_cells($key) }

        set parameters [::sky130::sky130_fd_pr__${model}_defaults]
        dict set parameters w    $w
        dict set parameters l    $l
        dict set parameters nf   1
        dict set parameters botc 0
        set name [::magic::gencell_makecell sky130::sky130_fd_pr__$model {*}$parameters]

        # ring centre lines, diffusion strips and gate contact
        load $name
        set ring [property FIXED_BBOX]
        set sd   [expr {round(($l / 2.0 + 0.145) * 200)}]
        box values [expr {-$sd - 5}] -100000 [expr {-$sd + 5}] 100000
        select clear
        select area metal1
        lassign [select bbox] - strip_bottom - strip_top
        box values -5 $strip_top 5 100000
        select clear
        select area metal1
        lassign [select bbox] - - - gate_top
        select clear
        load stage

        set cell [dict create name $name ring $ring sd $sd \
            strip_bottom $strip_bottom gate_top $gate_top]
        set device_cells($key) $cell
        return $cell
    }

    # Places a device with the top centre line of its ring at y_top, taps
    # the ring there, and returns the ring's outline.
    proc place_device {instance model w l x y_top source drain gate} {
        set cell [device_cell $model $w $l]
        lassign [dict get $cell ring] rx1 ry1 rx2 ry2
        set y [expr {$y_top - $ry2}]
        box values [expr {$x + $rx1}] [expr {$y + $ry1}] [expr {$x + $rx1}] [expr {$y + $ry1}]
        getcell [dict get $cell name]
        identify $instance

        set sd   [dict get $cell sd]
        set y_sd [expr {$y + [dict get $cell strip_bottom] + 32}]
        set y_g  [expr {$y + [dict get $cell gate_top] - 18}]
        via1 [expr {$x - $sd}] $y_sd
        via1 [expr {$x + $sd}] $y_sd
        via1 $x $y_g
        drop $source [expr {$x - $sd}] $y_sd
        drop $drain  [expr {$x + $sd}] $y_sd
        rise $gate   $x $y_g
        mcon $x $y_top
        return [list [expr {$x + $rx1}] [expr {$y + $ry1}] [expr {$x + $rx2}] $y_top]
    }

    # ------------------------------------------------------------------------
    # Switch row
    # ------------------------------------------------------------------------
    # The p half lies left of x = 0 and the n half is its mirror image. Each
    # entry gives the p and n instances, model, w and l, then the source,
    # drain and gate nets of the p device and of the n device. Groups are
    # listed from the axis outward, with the summing-node and top-plate
    # switches nearest it.
    variable y_top 0

    set nfets {
        xsrp    xsrn    nfet_01v8     1   0.15 {sum_p vcmi sum_rst}  {sum_n vcmi sum_rst}
        xtap_a  xtan_a  nfet_01v8     4   0.15 {tp_a sum_p a_amp}    {tn_a sum_n a_amp}
        xtap_b  xtan_b  nfet_01v8     4   0.15 {tp_b sum_p b_amp}    {tn_b sum_n b_amp}
        xtsp_a  xtsn_a  nfet_01v8     2   0.15 {tp_a vcmi a_top_s}   {tn_a vcmi a_top_s}
        xtsp_b  xtsn_b  nfet_01v8     2   0.15 {tp_b vcmi b_top_s}   {tn_b vcmi b_top_s}
        xc3sp_a xc3sn_a nfet_01v8     0.5 0.15 {b3p_a vcmi b_amp}    {b3n_a vcmi b_amp}
        xc3sp_b xc3sn_b nfet_01v8     0.5 0.15 {b3p_b vcmi a_amp}    {b3n_b vcmi a_amp}
        xdnp_a  xdpn_a  nfet_01v8     4   0.15 {b1p_a vrefn a_dn}    {b1n_a vrefn a_dp}
        xdnp_b  xdpn_b  nfet_01v8     4   0.15 {b1p_b vrefn b_dn}    {b1n_b vrefn b_dp}
        xc1op_a xc1on_a nfet_01v8_lvt 8   0.15 {outp b1p_a a_c1o}    {outn b1n_a a_c1o}
        xc2op_a xc2on_a nfet_01v8_lvt 8   0.15 {outp b2p_a a_c2o}    {outn b2n_a a_c2o}
        xc3op_a xc3on_a nfet_01v8_lvt 4   0.15 {outp b3p_a a_amp}    {outn b3n_a a_amp}
        xi1p_a  xi1n_a  nfet_01v8_lvt 8   0.15 {vinp b1p_a a_in}     {vinn b1n_a a_in}
        xi2p_a  xi2n_a  nfet_01v8_lvt 8   0.15 {vinp b2p_a a_in}     {vinn b2n_a a_in}
        xc1op_b xc1on_b nfet_01v8_lvt 8   0.15 {outp b1p_b a_amp}    {outn b1n_b a_amp}
        xc3op_b xc3on_b nfet_01v8_lvt 4   0.15 {outp b3p_b b_amp}    {outn b3n_b b_amp}
    }

    # transmission-gate halves in the reverse order, then the DAC
    set pfets {
        xc3op_b xc3on_b pfet_01v8_lvt 8   0.35 {outp b3p_b b_amp_b}  {outn b3n_b b_amp_b}
        xc1op_b xc1on_b pfet_01v8_lvt 16  0.35 {outp b1p_b a_amp_b}  {outn b1n_b a_amp_b}
        xi2p_a  xi2n_a  pfet_01v8_lvt 16  0.35 {vinp b2p_a a_in_b}   {vinn b2n_a a_in_b}
        xi1p_a  xi1n_a  pfet_01v8_lvt 16  0.35 {vinp b1p_a a_in_b}   {vinn b1n_a a_in_b}
        xc3op_a xc3on_a pfet_01v8_lvt 8   0.35 {outp b3p_a a_amp_b}  {outn b3n_a a_amp_b}
        xc2op_a xc2on_a pfet_01v8_lvt 16  0.35 {outp b2p_a a_c2o_b}  {outn b2n_a a_c2o_b}
        xc1op_a xc1on_a pfet_01v8_lvt 16  0.35 {outp b1p_a a_c1o_b}  {outn b1n_a a_c1o_b}
        xdpp_a  xdnn_a  pfet_01v8_lvt 16  0.35 {b1p_a vrefp a_dp_b}  {b1n_a vrefp a_dn_b}
        xdpp_b  xdnn_b  pfet_01v8_lvt 16  0.35 {b1p_b vrefp b_dp_b}  {b1n_b vrefp b_dn_b}
    }

    set nfet_pitch  [um 2.10]
    set pfet_pitch  [um 2.30]
    set group_gap   [um 1.40]

    # Places a group outward from x_start in both halves. The n device has
    # its source and drain swapped, so it mirrors the p device.
    proc place_group {list pitch x_start} {
        variable y_top
        set x $x_start
        set outlines {}
        foreach {p n model w l p_nets n_nets} $list {
            set kind [string index $model 0]
            lassign $n_nets source drain gate
            lappend outlines [place_device ${p}_$kind $model $w $l [expr {-$x}] $y_top {*}$p_nets]
            lappend outlines [place_device ${n}_$kind $model $w $l $x $y_top $drain $source $gate]
            set x [expr {$x + $pitch}]
        }
        return [list $x $outlines]
    }

    load stage

    # The zero-input switches have no mirror image: the p side's NMOS sits
    # on the axis and the n side's PMOS at the outer end of its group.
    set outlines [list [place_device xzp_a nfet_01v8 4 0.15 0 $y_top b2p_a vrefn a_zero]]
    lassign [place_group $nfets $nfet_pitch $nfet_pitch] x_next placed
    lappend outlines {*}$placed
    set nfet_end [expr {$x_next - $nfet_pitch}]

    set pfet_start [expr {$nfet_end + $group_gap + ($nfet_pitch + $pfet_pitch) / 2}]
    lassign [place_group $pfets $pfet_pitch $pfet_start] pfet_end placed
    lappend outlines {*}$placed
    lappend outlines [place_device xzn_a_p pfet_01v8_lvt 16 0.35 $pfet_end $y_top \
        b2n_a vrefp a_zero_b]

    # tap rails on the ring tops, vssa on the NMOS, vdda on each PMOS group
    set n_edge  [expr {$nfet_end + $nfet_pitch / 2}]
    set p_inner [expr {$pfet_start - $pfet_pitch / 2}]
    set p_outer [expr {$pfet_end + $pfet_pitch / 2}]
    set rail_y1 [expr {$y_top - 32}]
    set rail_y2 [expr {$y_top + 32}]
    rect metal1 [expr {-$n_edge}] $rail_y1 $n_edge $rail_y2
    rect metal1 [expr {-$p_outer + $pfet_pitch}] $rail_y1 [expr {-$p_inner}] $rail_y2
    rect metal1 $p_inner $rail_y1 $p_outer $rail_y2

    # rail taps between devices, clear of the gate rises
    foreach x [list [expr {-$nfet_pitch / 2}] [expr {$nfet_pitch / 2}]] {
        via1 $x $y_top
        rise vssa $x $y_top
    }
    foreach x [list [expr {-$pfet_start - $pfet_pitch / 2}] [expr {$pfet_start + $pfet_pitch / 2}]] {
        via1 $x $y_top
        rise vdda $x $y_top
    }

    set row_bottom 0
    set row_left   0
    foreach outline $outlines {
        lassign $outline x1 y1
        set row_bottom [expr {min($row_bottom, $y1)}]
        set row_left   [expr {min($row_left, $x1)}]
    }

    # ------------------------------------------------------------------------
    # Local drivers
    # ------------------------------------------------------------------------
    # Kit cells in one row left of the switches, with tap cells at both ends
    # and between groups. Pin points are in um from the cell origin, on the
    # pins' local interconnect and clear of the cells' own metal1.
    set pins {
        inv_1         {A {0.485 1.195} Y {0.935 1.200}}
        inv_2         {A {0.270 1.200} Y {0.730 1.200}}
        nand2_1       {A {1.130 1.200} B {0.260 1.190} Y {0.685 1.200}}
        a21oi_1       {A1 {1.150 0.600} A2 {1.590 1.160} B1 {0.215 1.000} Y {0.7225 0.550}}
        dlxbp_1       {D {1.520 1.050} GATE {0.2075 1.100} Q {5.405 1.200} Q_N {6.700 1.100}}
    }

    # a tap cell names the supply that it joins to its track
    set drivers {
        tap      tapvpwrvgnd_1 vdda
        xa_c1o_b inv_2         {A a_c1o  Y a_c1o_b}
        xa_c2o_b inv_2         {A a_c2o  Y a_c2o_b}
        xa_amp_b inv_2         {A a_amp  Y a_amp_b}
        xb_amp_b inv_2         {A b_amp  Y b_amp_b}
        xa_in_b  inv_2         {A a_in   Y a_in_b}
        tap      tapvpwrvgnd_1 vssa
        xdlat    dlxbp_1       {D q GATE dlat Q d Q_N d_b}
        tap      tapvpwrvgnd_1 vdda
        xa_dp_b  a21oi_1       {A1 a_dac A2 d B1 a_zero Y a_dp_b}
        xa_dp    inv_1         {A a_dp_b Y a_dp}
        xa_dn_b  nand2_1       {A a_dac B d_b Y a_dn_b}
        xa_dn    inv_1         {A a_dn_b Y a_dn}
        tap      tapvpwrvgnd_1 vssa
        xb_dp_b  nand2_1       {A b_amp B d Y b_dp_b}
        xb_dp    inv_1         {A b_dp_b Y b_dp}
        xb_dn_b  nand2_1       {A b_amp B d_b Y b_dn_b}
        xb_dn    inv_1         {A b_dn_b Y b_dn}
        xa_zr_b  inv_1         {A a_zero Y a_zero_b}
        tap      tapvpwrvgnd_1 vdda
    }

    set cell_height [um 2.72]
    set driver_y    [expr {$y_top - [um 3.56]}]
    set driver_gap  [um 3.00]

    array set cell_width {}
    set width 0
    foreach {instance type nets} $drivers {
        set handle [open $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag/sky130_fd_sc_hd__$type.mag]
        regexp {FIXED_BBOX 0 0 (\d+)} [read $handle] -> cell_width($type)
        close $handle
        set width [expr {$width + $cell_width($type)}]
    }
    set driver_left [expr {$row_left - $driver_gap - $width}]

    set x $driver_left
    set taps 0
    foreach {instance type nets} $drivers {
        box values $x $driver_y $x $driver_y
        getcell sky130_fd_sc_hd__$type
        if {$instance eq "tap"} {
            identify tap_[incr taps]
            set xc [expr {$x + $cell_width($type) / 2}]
            set yc [expr {$nets eq "vdda" ? $driver_y + $cell_height : $driver_y}]
            via1 $xc $yc
            rise $nets $xc $yc
        } else {
            identify $instance
            foreach {pin net} $nets {
                lassign [dict get $pins $type $pin] px py
                set xc [expr {$x + [um $px]}]
                set yc [expr {$driver_y + [um $py]}]
                mcon $xc $yc
                via1 $xc $yc
                rise $net $xc $yc
            }
        }
        set x [expr {$x + $cell_width($type)}]
    }

    # ------------------------------------------------------------------------
    # Channels
    # ------------------------------------------------------------------------
    # Tracks are listed from the switch row outward. In the signal channel
    # the nets reached from above come first and those reached from below
    # last, so that risers from above and below never share a span. Each
    # output runs between quiet reference tracks rather than beside the
    # other output or a clock, and a dash leaves a track free.
    set control_tracks {
        sum_rst a_top_s b_top_s a_amp a_amp_b b_amp b_amp_b
        a_c1o a_c1o_b a_c2o a_c2o_b a_in a_in_b
        a_dp a_dp_b a_dn a_dn_b b_dp b_dp_b b_dn b_dn_b
        a_zero a_zero_b a_dac d d_b dlat q strobe force_en force_val done
        vssa vdda
    }

    set signal_tracks {
        sum_p vcm sum_n - ibp ibn cmref cmref_b cmout cmout_b vcmi outp
        vrefn outn vrefp tp_a tn_a - tp_b tn_b b1p_a b1n_a b2p_a b2n_a
        b3p_a b3n_a b1p_b b1n_b b3p_b b3n_b vinp vinn vssa vdda
    }

    # stage ports, labelled where their tracks meet the left edge
    set control_ports {
        sum_rst a_top_s b_top_s a_amp b_amp a_c1o a_c2o a_in a_zero a_dac
        d dlat strobe force_en force_val done vdda vssa
    }

    set signal_ports {
        vinp vinn vrefp vrefn vcm vcmi ibp ibn cmref cmref_b cmout cmout_b
    }

    proc net_width {net} {
        variable track_width
        variable supply_width
        return [expr {$net in {vdda vssa} ? $supply_width : $track_width}]
    }

    # track centres, from the edge nearest the row
    proc track_positions {tracks y_start direction} {
        variable track_pitch
        variable track_width
        set positions {}
        set y $y_start
        foreach net $tracks {
            set width [net_width $net]
            set y [expr {$y + $direction * $width / 2}]
            dict set positions $net $y
            set y [expr {$y + $direction * ($width / 2 + $track_pitch - $track_width)}]
        }
        return $positions
    }

    variable control_y [track_positions $control_tracks [expr {$y_top + [um 1.20]}] 1]
    variable signal_y  [track_positions $signal_tracks [expr {$row_bottom - [um 1.20]}] -1]

    # ------------------------------------------------------------------------
    # Sub-cell placement
    # ------------------------------------------------------------------------
    # bounding box of a cell, and each port's label centre and layer
    proc subcell_ports {cell} {
        load $cell
        box values 0 0 1 1
        select top cell
        set bbox [select bbox]
        select clear
        set ports {}
        for {set i [port first]} {$i >= 0} {set i [port $i next]} {
            set name [port $i name]
            findlabel $name
            lassign [box values] x1 y1 x2 y2
            select area labels
            set layer [lindex [setlabel layer] 0]
            select clear
            dict set ports $name [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}] $layer]
            if {[port $i next] == $i} break
        }
        load stage
        return [list $bbox $ports]
    }

    proc nearest_side {bbox x y} {
        lassign $bbox x1 y1 x2 y2
        set gaps [list [expr {$y2 - $y}] top [expr {$y - $y1}] bottom \
                       [expr {$x - $x1}] left [expr {$x2 - $x}] right]
        return [lindex [lsort -integer -stride 2 -index 0 $gaps] 1]
    }

    # where each side of a cell goes under each turn
    variable turns {
        0   {top top    bottom bottom left left   right right}
        v   {top bottom bottom top    left left   right right}
        90  {top right  bottom left   left top    right bottom}
        270 {top left   bottom right  left bottom right top}
    }

    # The turn that leaves no port on the far side and brings the most to
    # the facing side. Ports on the two flanks are led out sideways.
    proc facing_turn {bbox ports facing} {
        variable turns
        set far [dict get {top bottom bottom top} $facing]
        set best {}
        dict for {turn sides} $turns {
            set toward 0
            set away 0
            dict for {name port} $ports {
                set side [dict get $sides [nearest_side $bbox {*}[lrange $port 0 1]]]
                if {$side eq $facing} { incr toward }
                if {$side eq $far} { incr away }
            }
            set score [expr {$toward - 1000 * $away}]
            if {$best eq "" || $score > [lindex $best 1]} { set best [list $turn $score] }
        }
        if {[lindex $best 1] < 0} { error "no turn keeps the ports off the far side" }
        return [lindex $best 0]
    }

    variable via_stack {
        locali {mcon via1 via2 via3}
        metal1 {via1 via2 via3}
        metal2 {via2 via3}
        metal3 {via3}
        metal4 {}
    }

    # Places a sub-cell against y_edge, below it when its ports face the top
    # and above it when they face the bottom, and climbs each port on metal4
    # to its track. A port on a flank is first led out on metal3 to a column
    # of its own beside the cell. The cell's centre goes to x_anchor, or the
    # midpoint of two of its ports when a pair is named. A cell above the
    # row reaches the control channel's tracks where its nets have one. Ports
    # whose net has no track (qb) stay open.
    proc place_subcell {cell facing x_anchor y_edge map {pair {}}} {
        variable via_stack
        variable signal_y
        variable control_y
        lassign [subcell_ports $cell] bbox ports
        set turn [facing_turn $bbox $ports $facing]
        lassign $bbox x1 y1 x2 y2
        if {$turn in {90 270}} {
            set width  [expr {$y2 - $y1}]
            set height [expr {$x2 - $x1}]
        } else {
            set width  [expr {$x2 - $x1}]
            set height [expr {$y2 - $y1}]
        }
        set bottom [expr {$facing eq "top" ? $y_edge - $height : $y_edge}]
        set top    [expr {$bottom + $height}]

        # port positions with the cell's left side at zero
        set placed {}
        dict for {name port} $ports {
            lassign $port px py layer
            switch $turn {
                0   { set x [expr {$px - $x1}];            set y [expr {$bottom + $py - $y1}] }
                v   { set x [expr {$px - $x1}];            set y [expr {$top - ($py - $y1)}] }
                90  { set x [expr {$py - $y1}];            set y [expr {$top - ($px - $x1)}] }
                270 { set x [expr {$width - ($py - $y1)}]; set y [expr {$bottom + $px - $x1}] }
            }
            dict set placed $name [list $x $y $layer]
        }
        if {[llength $pair] == 2} {
            set middle [expr {([lindex [dict get $placed [lindex $pair 0]] 0] + \
                               [lindex [dict get $placed [lindex $pair 1]] 0]) / 2}]
        } else {
            set middle [expr {$width / 2}]
        }
        set left  [expr {$x_anchor - $middle}]
        set right [expr {$left + $width}]

        box values $left $bottom $left $bottom
        getcell $cell $turn
        identify x$cell

        set outlets {left 0 right 0}
        set gapped {}
        dict for {name port} $placed {
            lassign $port x y layer
            set x [expr {$x + $left}]
            set net [expr {[dict exists $map $name] ? [dict get $map $name] : $name}]
            set channel signal
            if {$facing eq "bottom" && [dict exists $control_y $net]} { set channel control }
            if {![dict exists [set ${channel}_y] $net]} continue
            if {![dict exists $via_stack $layer]} { error "$cell port $name is on $layer" }

            set side [nearest_side [list $left $bottom $right $top] $x $y]
            if {$side in {left right}} {
                foreach via [lrange [dict get $via_stack $layer] 0 end-1] { $via $x $y }
                if {$layer eq "metal4"} { via3 $x $y }
                # two free columns either side of the outputs keep their
                # risers off the other risers of the flank (4.1 fF from the
                # strobe to outn alone on the first drawn stage)
                if {$net in {outp outn}} {
                    if {![dict exists $gapped $side]} { dict incr outlets $side 2 }
                    dict incr gapped $side
                }
                set step [expr {[um 1.00] + [dict get $outlets $side] * [um 0.80]}]
                dict incr outlets $side
                if {$net in {outp outn} && [dict get $gapped $side] == 2} {
                    dict incr outlets $side 2
                }
                set column [expr {$side eq "left" ? $left - $step : $right + $step}]
                rect metal3 $x [expr {$y - 50}] $column [expr {$y + 50}]
                via3 $column $y
                riser $net $column $y $channel
            } else {
                foreach via [dict get $via_stack $layer] { $via $x $y }
                if {$layer ne "metal4"} { centred metal3 $x $y 100 100 }
                riser $net $x $y $channel
            }
        }
        return [list [expr {$left - [dict get $outlets left] * [um 0.80]}] $bottom \
                     [expr {$right + [dict get $outlets right] * [um 0.80]}] $top]
    }

    set subcell_gap   [um 8.00]
    set below_signal  [expr {[tcl::mathfunc::min {*}[dict values $signal_y]] - [um 2.00]}]
    set above_control [expr {[tcl::mathfunc::max {*}[dict values $control_y]] + [um 2.00]}]

    foreach part $::parts { ::draw_$part }

    # The OTA and the comparator sit above the control channel, the OTA
    # with its inputs either side of the axis so that the summing nodes drop
    # to mirror-image tracks, and the comparator to its left.
    lassign [place_subcell ota bottom 0 $above_control {inp sum_p inn sum_n} {inp inn}] ota_left
    lassign [subcell_ports comparator] bbox
    lassign $bbox x1 y1 x2 y2
    set size [expr {max($x2 - $x1, $y2 - $y1)}]
    place_subcell comparator bottom [expr {$ota_left - $subcell_gap - $size / 2}] \
        $above_control {inp outp inn outn}
    place_subcell capsets top 0 $below_signal {}

    # ------------------------------------------------------------------------
    # Tracks
    # ------------------------------------------------------------------------
    # columns that reach each track
    array set columns {}
    foreach item $rises {
        lassign $item net x
        lappend columns(control,$net) $x
    }
    foreach item $drops {
        lassign $item net x
        lappend columns(signal,$net) $x
    }
    foreach item $risers {
        lassign $item net x y channel
        lappend columns($channel,$net) $x
    }

    # nets on both channels bridge them on metal4 over the drivers
    set bridge_x [expr {$driver_left + [um 1.00]}]
    foreach net {vdda vssa} {
        if {![info exists columns(signal,$net)] || ![info exists columns(control,$net)]} continue
        riser $net $bridge_x [dict get $control_y $net] signal
        via3 $bridge_x [dict get $control_y $net]
        lappend columns(signal,$net) $bridge_x
        lappend columns(control,$net) $bridge_x
        set bridge_x [expr {$bridge_x + [um 0.90]}]
    }

    select top cell
    set edge_x [expr {[lindex [select bbox] 0] - [um 1.50]}]
    select clear

    # extents, ports reaching the left edge
    array set span {}
    foreach channel {control signal} {
        set ports [set ${channel}_ports]
        foreach net [set ${channel}_tracks] {
            if {![info exists columns($channel,$net)]} {
                if {$net in $ports} { error "port $net has no connection" }
                continue
            }
            set xs [lsort -integer $columns($channel,$net)]
            set x1 [expr {$net in $ports ? $edge_x : [lindex $xs 0] - 80}]
            set span($channel,$net) [list $x1 [expr {[lindex $xs end] + 80}]]
        }
    }

    # The sensitive pairs get equal lengths, the shorter track growing at
    # its right end, so that both halves carry the same wiring capacitance.
    foreach {p n} {sum_p sum_n tp_a tn_a tp_b tn_b outp outn} {
        if {![info exists span(signal,$p)] || ![info exists span(signal,$n)]} continue
        lassign $span(signal,$p) p1 p2
        lassign $span(signal,$n) n1 n2
        set excess [expr {($p2 - $p1) - ($n2 - $n1)}]
        if {$excess > 0} {
            set span(signal,$n) [list $n1 [expr {$n2 + $excess}]]
        } else {
            set span(signal,$p) [list $p1 [expr {$p2 - $excess}]]
        }
    }

    foreach channel {control signal} {
        set ports [set ${channel}_ports]
        foreach net [set ${channel}_tracks] {
            if {![info exists span($channel,$net)]} continue
            lassign $span($channel,$net) x1 x2
            set y  [dict get [set ${channel}_y] $net]
            set hw [expr {[net_width $net] / 2}]
            rect metal3 $x1 [expr {$y - $hw}] $x2 [expr {$y + $hw}]
            if {$net in $ports} {
                box values $x1 [expr {$y - $hw}] [expr {$x1 + 2 * $hw}] [expr {$y + $hw}]
                label $net FreeSans 0 0 0 0 c metal3
                port make
            }
        }
    }

    # ------------------------------------------------------------------------
    # Columns
    # ------------------------------------------------------------------------
    set half [expr {$column_width / 2}]
    foreach item $rises {
        lassign $item net x y
        set ty [dict get $control_y $net]
        rect metal2 [expr {$x - $half}] [expr {$y - 32}] [expr {$x + $half}] [expr {$ty + 37}]
        via2 $x $ty
    }
    foreach item $drops {
        lassign $item net x y
        set ty [dict get $signal_y $net]
        rect metal2 [expr {$x - $half}] [expr {$ty - 37}] [expr {$x + $half}] [expr {$y + 32}]
        via2 $x $ty
    }

    # The sub-cells' ports fall where their own layouts put them, so risers
    # of different nets are checked for metal4 spacing before any is drawn.
    set spans {}
    foreach item $risers {
        lassign $item net x y channel
        set ty [dict get [set ${channel}_y] $net]
        lappend spans [list $net $x [expr {min($y, $ty) - 40}] [expr {max($y, $ty) + 40}]]
    }
    set clearance [expr {$riser_width + $riser_space}]
    foreach first $spans {
        lassign $first net x y1 y2
        foreach second $spans {
            lassign $second other ox oy1 oy2
            if {$net eq $other || abs($x - $ox) >= $clearance} continue
            if {$y1 < $oy2 + $riser_space && $oy1 < $y2 + $riser_space} {
                error "metal4 riser of $net at [expr {$x / 200.0}] um meets $other"
            }
        }
    }

    foreach item $risers {
        lassign $item net x y channel
        set ty [dict get [set ${channel}_y] $net]
        rect metal4 [expr {$x - $riser_width / 2}] $y [expr {$x + $riser_width / 2}] $ty
        via3 $x $ty
    }

    # ------------------------------------------------------------------------
    # Output
    # ------------------------------------------------------------------------
    select top cell
    file mkdir [file dirname $::gds_path]
    gds write $::gds_path
    puts "stage: [llength $::parts] sub-cells, written to $::gds_path"
    quit -noprompt
}
