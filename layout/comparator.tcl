# ----------------------------------------------------------------------------
# comparator.tcl    StrongARM comparator drawn from kit device generators
# ----------------------------------------------------------------------------

# The rows, channel halves and helpers are those of the OTA (ota.tcl).
if {[info commands drawn::row] eq ""} {
    source [file join [file dirname [file normalize [info script]]] ota.tcl]
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# Widths are per finger; units are separate instances for interleaving.
# The core sits in the middle of each row. Its pairs are placed ABBA on the
# left and BAAB, drawn mirrored, on the right, which keeps a common centroid
# and also makes the right half the mirror image of the left with the two
# sides exchanged, so that both sides see the same parasitics. The logic of
# the set side (sp, q) is to the left and of the reset side (sn, qb) to the
# right.

namespace eval comparator {
    variable devices {
        name    model          drain   gate       source  bulk  w     l     nf units
        xtail   nfet_01v8      tail    strobe     vssa    vssa  3     0.15  1  2
        xinp    nfet_01v8_lvt  dip     inp        tail    vssa  6     0.6   1  4
        xinn    nfet_01v8_lvt  din     inn        tail    vssa  6     0.6   1  4
        xlnp    nfet_01v8      xp      xn         dip     vssa  1     0.3   1  4
        xlnn    nfet_01v8      xn      xp         din     vssa  1     0.3   1  4
        xlpp    pfet_01v8      xp      xn         vdda    vdda  1     0.3   1  4
        xlpn    pfet_01v8      xn      xp         vdda    vdda  1     0.3   1  4
        xrxp    pfet_01v8      xp      strobe     vdda    vdda  1     0.15  1  1
        xrxn    pfet_01v8      xn      strobe     vdda    vdda  1     0.15  1  1
        xrdp    pfet_01v8      dip     strobe     vdda    vdda  1     0.15  1  1
        xrdn    pfet_01v8      din     strobe     vdda    vdda  1     0.15  1  1
        xsp1    pfet_01v8      sp      xp         vdda    vdda  0.42  0.3   1  1
        xsn1    pfet_01v8      sn      xn         vdda    vdda  0.42  0.3   1  1
        xsp2    nfet_01v8      sp      xp         vssa    vssa  1     0.15  1  1
        xsn2    nfet_01v8      sn      xn         vssa    vssa  1     0.15  1  1
        xdn1    pfet_01v8      dnb     sp         dnm     vdda  1     0.15  1  1
        xdn2    pfet_01v8      dnm     sn         vdda    vdda  1     0.15  1  1
        xdn5    pfet_01v8      done    dnb        vdda    vdda  1     0.15  1  1
        xdn3    nfet_01v8      dnb     sp         vssa    vssa  0.5   0.15  1  1
        xdn4    nfet_01v8      dnb     sn         vssa    vssa  0.5   0.15  1  1
        xdn6    nfet_01v8      done    dnb        vssa    vssa  0.5   0.15  1  1
        xfr1    pfet_01v8      free    force_en   vdda    vdda  1     0.15  1  1
        xfv1    pfet_01v8      fvb     force_val  vdda    vdda  1     0.15  1  1
        xf11    pfet_01v8      f1m     free       vdda    vdda  1     0.15  1  1
        xf12    pfet_01v8      force1  fvb        f1m     vdda  1     0.15  1  1
        xf01    pfet_01v8      f0m     free       vdda    vdda  1     0.15  1  1
        xf02    pfet_01v8      force0  force_val  f0m     vdda  1     0.15  1  1
        xfr2    nfet_01v8      free    force_en   vssa    vssa  0.5   0.15  1  1
        xfv2    nfet_01v8      fvb     force_val  vssa    vssa  0.5   0.15  1  1
        xf13    nfet_01v8      force1  free       vssa    vssa  0.5   0.15  1  1
        xf14    nfet_01v8      force1  fvb        vssa    vssa  0.5   0.15  1  1
        xf03    nfet_01v8      force0  free       vssa    vssa  0.5   0.15  1  1
        xf04    nfet_01v8      force0  force_val  vssa    vssa  0.5   0.15  1  1
        xsa1    pfet_01v8      setb    strobe     vdda    vdda  1     0.15  1  1
        xsa2    pfet_01v8      sam     sp         vdda    vdda  1     0.15  1  1
        xsa3    pfet_01v8      sam     free       vdda    vdda  1     0.15  1  1
        xsa4    pfet_01v8      setb    force1     sam     vdda  1     0.15  1  1
        xsa5    nfet_01v8      setb    strobe     san1    vssa  1     0.15  1  1
        xsa6    nfet_01v8      san1    sp         san2    vssa  1     0.15  1  1
        xsa7    nfet_01v8      san2    free       vssa    vssa  1     0.15  1  1
        xsa8    nfet_01v8      san1    force1     vssa    vssa  1     0.15  1  1
        xra1    pfet_01v8      resetb  strobe     vdda    vdda  1     0.15  1  1
        xra2    pfet_01v8      ram     sn         vdda    vdda  1     0.15  1  1
        xra3    pfet_01v8      ram     free       vdda    vdda  1     0.15  1  1
        xra4    pfet_01v8      resetb  force0     ram     vdda  1     0.15  1  1
        xra5    nfet_01v8      resetb  strobe     ran1    vssa  1     0.15  1  1
        xra6    nfet_01v8      ran1    sn         ran2    vssa  1     0.15  1  1
        xra7    nfet_01v8      ran2    free       vssa    vssa  1     0.15  1  1
        xra8    nfet_01v8      ran1    force0     vssa    vssa  1     0.15  1  1
        xq1     pfet_01v8      q       setb       vdda    vdda  1     0.15  1  1
        xq2     pfet_01v8      q       qb         vdda    vdda  1     0.15  1  1
        xqb1    pfet_01v8      qb      resetb     vdda    vdda  1     0.15  1  1
        xqb2    pfet_01v8      qb      q          vdda    vdda  1     0.15  1  1
        xq3     nfet_01v8      q       setb       qm      vssa  1     0.15  1  1
        xq4     nfet_01v8      qm      qb         vssa    vssa  1     0.15  1  1
        xqb3    nfet_01v8      qb      resetb     qbm     vssa  1     0.15  1  1
        xqb4    nfet_01v8      qbm     q          vssa    vssa  1     0.15  1  1
    }

    variable nmos_row {
        {AB         xq3 xq4}
        {ABCD       xsa5 xsa6 xsa7 xsa8}
        {ABCD       xfr2 xf13 xf14 xdn3}
        {A          xsp2}
        {A          xtail}
        {ABBA       xlnp xlnn}
        {ABBA       xinp xinn}
        {~BAAB      xinp xinn}
        {~BAAB      xlnp xlnn}
        {~A         xtail}
        {~A         xsn2}
        {~ABCDE     xdn4 xf04 xf03 xfv2 xdn6}
        {~DCBA      xra5 xra6 xra7 xra8}
        {~BA        xqb3 xqb4}
    }

    variable pmos_row {
        {AB         xq1 xq2}
        {ABCD       xsa1 xsa2 xsa3 xsa4}
        {ABCD       xfr1 xf11 xf12 xdn1}
        {A          xsp1}
        {AB         xrdp xrxp}
        {ABBA       xlpp xlpn}
        {~BAAB      xlpp xlpn}
        {~AB        xrxn xrdn}
        {~A         xsn1}
        {~ABCDE     xdn2 xf02 xf01 xfv1 xdn5}
        {~DCBA      xra1 xra2 xra3 xra4}
        {~BA        xqb1 xqb2}
    }

    # Tracks, from the row outwards, a dash leaving one empty and a slash
    # joining nets of the two sides on one track. The nodes of the core sit
    # next to the row for the shortest drops, mirrored about the middle of
    # their group and kept two tracks apart from others, so that both sides
    # see the same neighbours.
    variable nmos_tracks {
        xp inp dip din inn xn - - sp/sn tail strobe dnb done free
        force_en/force_val fvb force1/force0 setb/resetb san1/ran1 san2/ran2
        q qb qm/qbm
    }
    variable pmos_tracks {
        xp - dip din - xn - - sp/sn strobe dnb dnm done free
        force_en/force_val fvb f1m/f0m force1/force0 setb/resetb sam/ram q qb
    }

    # signal ports: net, channel half and edge
    variable ports {
        inp        nmos  left
        inn        nmos  left
        strobe     nmos  left
        force_en   nmos  left
        force_val  nmos  right
        q          nmos  left
        qb         nmos  right
        done       nmos  right
    }

    # matched nets, in the order of their tracks
    variable groups {
        {xp inp dip din inn xn}
    }
}

# ----------------------------------------------------------------------------
# Comparator
# ----------------------------------------------------------------------------

proc draw_comparator {} {
    set devices [drawn::table $comparator::devices]
    drawn::begin comparator $devices $comparator::nmos_tracks \
        $comparator::pmos_tracks inline $comparator::groups
    set left [drawn::get left]
    set nmos_end [drawn::row nmos $comparator::nmos_row $devices $left]
    set pmos_end [drawn::row pmos $comparator::pmos_row $devices $left]
    set right [expr {max($nmos_end, $pmos_end) + 1.0}]
    return [drawn::finish $comparator::ports $right]
}
