# ---------------------------------------------------------------------------
# rp_quad.tcl: complementary mixer switch quad
# ---------------------------------------------------------------------------

package require rajprim

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------

rp::floorplan rp_quad {
    part quad -inner {0 0 26.06 13.14} -width 1.6 -crossings {
        {RFP m3 bottom 15.23 1.4}
        {RFN m3 bottom 10.83 1.4}
        {IFP m3 top    14.03 1.4}
        {IFN m3 top    12.03 1.4}
        {VCM m4 top    13.03 1.2}
        {GNP m3 left   9.0   4.24}
        {GPN m3 left   2.76  4.24}
        {GNN m3 right  9.0   4.24}
        {GPP m3 right  2.76  4.24}
    }
}

# ---------------------------------------------------------------------------
# Parts
# ---------------------------------------------------------------------------

set nfet [rp::dnw_nfet rp_quad_nfet -type nfet_01v8 -w 2.5 -nf 8 -l 0.15]
rp::switch_array rp_quad_pfet -type pfet_01v8_lvt -w 2.5 -l 0.35 -nf 16

# ---------------------------------------------------------------------------
# Placement and tracks, um
# ---------------------------------------------------------------------------

namespace eval quad {
    variable axis   13.03
    variable top    13.14
    variable ring   1.6

    # origins of the west cells; the east cells are their mirror images
    variable pfetX  1.415
    variable pfetY  1.51
    variable nfetX  2.795
    variable nfetY  7.75

    # both rows from their cell's origin: buses, gate bars and the outer
    # gate strap.  The strap is widened west to the met1 space from the body
    # ring so that it holds a via1, and its met2 stops at the met2 space from
    # the source bus.
    variable sBus   {0 1.18}
    variable dBus   {1.32 2.5}
    variable gate   {-0.47 2.97}
    variable strap  {-0.555 -0.145}

    # columns from the axis, the width of every signal track, and the
    # distance from a column's centre to a crossing's via beside it
    variable ifAt   1.0
    variable rfAt   2.2
    variable track  0.8
    variable clear  0.95
}

proc quad::mirror {x} {
    variable axis
    return [expr {2 * $axis - $x}]
}

proc quad::paint {layer x0 y0 x1 y1} {
    rp::paint $layer [rp::nm $x0] [rp::nm $y0] [rp::nm $x1] [rp::nm $y1]
}

# A box and its image about the axis
proc quad::both {layer x0 y0 x1 y1} {
    paint $layer $x0 $y0 $x1 $y1
    paint $layer [mirror $x1] $y0 [mirror $x0] $y1
}

proc quad::stack {from to x0 y0 x1 y1} {
    rp::stack $from $to [rp::nm $x0] [rp::nm $y0] [rp::nm $x1] [rp::nm $y1]
}

proc quad::port {name layer x0 y0 x1 y1} {
    rp::port $name $layer [rp::nm $x0] [rp::nm $y0] [rp::nm $x1] [rp::nm $y1]
}

proc quad::um {nm} {
    return [expr {$nm / 1000.0}]
}

# Right end of a bus of a west cell
proc quad::busEnd {inst port} {
    return [um [lindex [rp::pin $inst $port] 3]]
}

# A box of a cell in nm, in um with the cell's origin at x y
proc quad::moved {box x y} {
    lassign $box x0 y0 x1 y1
    return [list [expr {[um $x0] + $x}] [expr {[um $y0] + $y}] \
        [expr {[um $x1] + $x}] [expr {[um $y1] + $y}]]
}

# ---------------------------------------------------------------------------
# Wiring helpers
# ---------------------------------------------------------------------------

# The outer gate strap of a west cell and of its image, each with a via
# stack to met3 and met3 out through the ring.  Returns the gate's span in y.
proc quad::gate {x y} {
    variable strap
    variable gate
    variable ring
    lassign $strap s0 s1
    lassign $gate g0 g1
    set x0 [expr {$x + $s0}]
    set x1 [expr {$x + $s1}]
    set y0 [expr {$y + $g0}]
    set y1 [expr {$y + $g1}]
    stack m1 m3 $x0 $y0 $x1 $y1
    stack m1 m3 [mirror $x1] $y0 [mirror $x0] $y1
    both m3 [expr {-$ring}] $y0 $x1 $y1
    return [list $y0 $y1]
}

proc quad::column {x y0 y1} {
    variable track
    set h [expr {$track / 2.0}]
    paint m3 [expr {$x - $h}] $y0 [expr {$x + $h}] $y1
}

# A column joined to a bus below or above it over the bus's height
proc quad::land {from to x y0 y1} {
    variable track
    set h [expr {$track / 2.0}]
    stack $from $to [expr {$x - $h}] $y0 [expr {$x + $h}] $y1
}

# A net taken over another on met4: a via on its met2 at x0, met4 to the
# column at x1 and a via down onto it.  Returns the via's box at x0.
proc quad::hop {x0 x1 y} {
    variable track
    set h [expr {$track / 2.0}]
    set via [lmap v [rp::via m2 m4 $x0 $y] {um $v}]
    rp::wire m4 $track [list $x0 $y $x1 $y]
    land m3 m4 $x1 [expr {$y - $h}] [expr {$y + $h}]
    return $via
}

# ---------------------------------------------------------------------------
# Assembly
# ---------------------------------------------------------------------------

rp::assemble rp_quad {
    set axis  $quad::axis
    set half  [expr {$quad::track / 2.0}]
    set edge  [expr {$quad::top + $quad::ring}]
    set out   [expr {-$quad::ring}]

    # nfets above, pfets below; the pfet wells overlap the nfets' n-well
    # rings up to the deep n-well.  All wells are on VCM, and Magic's
    # nwell.7 allows a well joined to the ring.
    rp::place xnp rp_quad_nfet $quad::nfetX $quad::nfetY
    rp::place xnn rp_quad_nfet [quad::mirror $quad::nfetX] $quad::nfetY h
    rp::place xpn rp_quad_pfet $quad::pfetX $quad::pfetY
    rp::place xpp rp_quad_pfet [quad::mirror $quad::pfetX] $quad::pfetY h

    rp::ring rp_quad quad

    # rows
    lassign $quad::sBus s0 s1
    lassign $quad::dBus d0 d1
    foreach {name y} [list n $quad::nfetY p $quad::pfetY] {
        set ${name}S0 [expr {$y + $s0}]
        set ${name}S1 [expr {$y + $s1}]
        set ${name}D0 [expr {$y + $d0}]
        set ${name}D1 [expr {$y + $d1}]
    }
    set nS [expr {($nS0 + $nS1) / 2.0}]
    set nD [expr {($nD0 + $nD1) / 2.0}]

    # columns
    set ifn [expr {$axis - $quad::ifAt}]
    set ifp [expr {$axis + $quad::ifAt}]
    set rfn [expr {$axis - $quad::rfAt}]
    set rfp [expr {$axis + $quad::rfAt}]

    # gates
    lassign [quad::gate $quad::nfetX $quad::nfetY] gn0 gn1
    lassign [quad::gate $quad::pfetX $quad::pfetY] gp0 gp1

    # pfet drains out over the tap ring to the IF columns
    quad::both m2 [quad::busEnd xpn D] $pD0 [expr {$ifn + $half}] $pD1

    # IFP: the west nfet's drain runs under the IFN column to its own
    quad::column $ifp $pD0 $edge
    quad::land m2 m3 $ifp $pD0 $pD1
    quad::paint m2 [quad::busEnd xnp D] $nD0 [expr {$ifp + $half}] $nD1
    quad::land m2 m3 $ifp $nD0 $nD1

    # IFN: the east nfet's drain crosses over IFP on met4
    quad::column $ifn $pD0 $edge
    quad::land m2 m3 $ifn $pD0 $pD1
    set via [quad::hop [expr {$ifp + $quad::clear}] $ifn $nD]
    quad::paint m2 [lindex $via 0] $nD0 [quad::mirror [quad::busEnd xnp D]] $nD1

    # RFN: the east nfet's source runs under the RFP crossing to its column
    quad::column $rfn $out $nS1
    quad::land m2 m3 $rfn $pS0 $pS1
    quad::paint m2 [expr {$rfn - $half}] $nS0 [quad::mirror [quad::busEnd xnp S]] $nS1
    quad::land m2 m3 $rfn $nS0 $nS1

    # RFP: the west nfet's source crosses over RFN on met4
    quad::column $rfp $out $nS1
    quad::land m2 m3 $rfp $pS0 $pS1
    set via [quad::hop [expr {$rfn - $quad::clear}] $rfp $nS]
    quad::paint m2 [quad::busEnd xnp S] $nS0 [lindex $via 2] $nS1

    # VCM: each p-well ring joined to its n-well ring over the top, the
    # n-well rings to the pfet rings below, and a strap over the channel
    # between the n-well rings to the pin
    lassign [quad::moved [dict get $nfet ring] $quad::nfetX $quad::nfetY] rx0 ry0 rx1 ry1
    lassign [quad::moved [dict get $nfet well] $quad::nfetX $quad::nfetY] wx0 wy0 wx1 wy1
    set tap [quad::um [rp::tapWidth]]
    lassign [dict get [rp::instances rp_quad] xpn bbox] - - - py1
    set ptop [expr {[quad::um $py1] - [quad::um [rp::r nwell.ntap.encl]]}]
    quad::both m1 $rx0 $ry1 $rx1 [expr {$wy1 - $tap}]
    quad::both m1 $wx0 [expr {$ptop - $tap}] $wx1 [expr {$wy0 + $tap}]
    set strap [expr {$wy1 - $tap / 2.0}]
    rp::wire m1 $tap [list $wx1 $strap [quad::mirror $wx1] $strap]
    rp::via m1 m4 $axis $strap
    rp::wire m4 0.6 [list $axis $strap $axis [expr {$edge - 0.3}]]

    # ports, in the schematic's order, where each net crosses the ring
    set east [expr {2 * $axis + $quad::ring}]
    set in   [expr {$out + 0.5}]
    set down [expr {$edge - 0.5}]
    set back [expr {$east - 0.5}]
    quad::port RFP m3 [expr {$rfp - $half}] $out  [expr {$rfp + $half}] $in
    quad::port RFN m3 [expr {$rfn - $half}] $out  [expr {$rfn + $half}] $in
    quad::port IFP m3 [expr {$ifp - $half}] $down [expr {$ifp + $half}] $edge
    quad::port IFN m3 [expr {$ifn - $half}] $down [expr {$ifn + $half}] $edge
    quad::port GNP m3 $out  $gn0 $in   $gn1
    quad::port GNN m3 $back $gn0 $east $gn1
    quad::port GPP m3 $back $gp0 $east $gp1
    quad::port GPN m3 $out  $gp0 $in   $gp1
    quad::port VCM m4 [expr {$axis - 0.3}] $down [expr {$axis + 0.3}] $edge
    quad::port VSSA m3 3 $out 5 $in
}

rp::write rp_quad build layout/rp_quad.tcl
