# ---------------------------------------------------------------------------
# rp_lodrv.tcl: west LO phase driver placed from the primitives
# ---------------------------------------------------------------------------

package require rajprim

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------

rp::floorplan rp_lodrv {
    part driver -inner {0 0 53.5 46.4} -width 1.7 -crossings {
        {LO   m3 left   16.6   1.2}
        {EN   m4 top    4.5    1.6}
        {ENB  m4 top    8.5    1.6}
        {VDDA m4 top    18.2   1.6}
        {VN   m2 top    49.875 0.78}
        {VP   m2 top    52.4   0.78}
        {GP   m4 right  15     1.6}
        {GN   m4 right  33     1.6}
    }
}

# ---------------------------------------------------------------------------
# Parts
# ---------------------------------------------------------------------------

# LO transmission gate and the pull-down on A
rp::switch_array rp_lodrv_tn -type nfet_01v8_lvt -w 3 -nf 8
rp::switch_array rp_lodrv_tp -type pfet_01v8_lvt -w 3 -l 0.35 -nf 24
rp::switch_array rp_lodrv_pd -type nfet_01v8 -w 1 -nf 1

# pfet-gate branch
rp::switch_array rp_lodrv_np1 -type nfet_01v8_lvt -w 2 -nf 4
rp::switch_array rp_lodrv_pp1 -type pfet_01v8_lvt -w 3 -l 0.35 -nf 8
rp::switch_array rp_lodrv_npf -type nfet_01v8_lvt -w 1.5 -nf 8
rp::switch_array rp_lodrv_ppf -type pfet_01v8_lvt -w 3 -l 0.35 -nf 12

# nfet-gate branch
rp::switch_array rp_lodrv_nn  -type nfet_01v8_lvt -w 2.1 -nf 2
rp::switch_array rp_lodrv_pn  -type pfet_01v8_lvt -w 3 -l 0.35 -nf 8
rp::switch_array rp_lodrv_nnf -type nfet_01v8_lvt -w 1.5 -nf 4
rp::switch_array rp_lodrv_pnf -type pfet_01v8_lvt -w 1.5 -l 0.35 -nf 8

# coupling capacitors and bias resistors
rp::mimcap rp_lodrv_cn -w 15 -l 15
rp::mimcap rp_lodrv_cp -w 27 -l 27
rp::polyres rp_lodrv_rn -w 0.69 -l 8 -segments 1
rp::polyres rp_lodrv_rp -w 1.41 -l 5 -segments 1

# ---------------------------------------------------------------------------
# Wiring helpers, um
# ---------------------------------------------------------------------------

namespace eval lodrv {}

proc lodrv::um {nm} {
    return [expr {$nm / 1000.0}]
}

proc lodrv::box {inst port {layer ""}} {
    return [lmap v [lrange [rp::pin $inst $port $layer] 1 end] {um $v}]
}

proc lodrv::paint {layer x0 y0 x1 y1} {
    rp::paint $layer [rp::nm $x0] [rp::nm $y0] [rp::nm $x1] [rp::nm $y1]
}

# A stack from the lower gate bar at x up to a metal.  It sits a little
# below the bar's centre to keep clear of the finger strips above it.
proc lodrv::gate {inst x to} {
    lassign [box $inst G m1] x0 y0 x1 y1
    rp::via m1 $to $x [expr {$y0 + 0.07}]
}

# A stack from a met2 bus at x, centred on the bus
proc lodrv::bus {inst port x to} {
    lassign [box $inst $port] x0 y0 x1 y1
    rp::via m2 $to $x [expr {($y0 + $y1) / 2.0}]
}

# The centre of one side of an array's body ring
proc lodrv::side {inst side} {
    lassign [box $inst B] x0 y0 x1 y1
    set half 0.205
    return [expr {$side eq "left" ? $x0 + $half : $x1 - $half}]
}

# S bus joined to the body ring beside its west end on met2
proc lodrv::tie {inst} {
    lassign [box $inst S] sx0 sy0 sx1 sy1
    set x [side $inst left]
    rp::via m1 m2 $x [expr {($sy0 + $sy1) / 2.0}]
    paint m2 [expr {$x - 0.16}] $sy0 [expr {$sx0 + 0.26}] $sy1
}

# The D bus carried west past the ring onto met3, where the output leaves
# towards its capacitor.  Everything is drawn from the array's west end,
# so that it holds whatever the number of fingers.
proc lodrv::drain {inst x1} {
    lassign [box $inst D] dx0 dy0 dx1 dy1
    set x0 [expr {[side $inst left] - 0.16}]
    paint m2 $x0 $dy0 [expr {$dx0 + 0.26}] $dy1
    rp::stack m2 m3 [rp::nm $x0] [rp::nm $dy0] [rp::nm [expr {$x0 + 0.8}]] [rp::nm $dy1]
    paint m3 $x0 $dy0 $x1 $dy1
}

# ---------------------------------------------------------------------------
# Assembly
# ---------------------------------------------------------------------------

rp::assemble rp_lodrv {

    # pfet-gate branch, bottom left
    rp::place np1 rp_lodrv_np1 1.605 1.7
    rp::place npf rp_lodrv_npf 9.645 1.7
    rp::place pp1 rp_lodrv_pp1 1.785 6.78
    rp::place ppf rp_lodrv_ppf 9.645 6.78

    # transmission gate
    rp::place tn rp_lodrv_tn 1.785 12.86
    rp::place pd rp_lodrv_pd 8.185 14.06
    rp::place tp rp_lodrv_tp 1.785 18.94

    # NOR and the nfet-gate final stage
    rp::place nn1 rp_lodrv_nn 1.605 25.02
    rp::place nn2 rp_lodrv_nn 5.425 25.02
    rp::place pn1 rp_lodrv_pn 1.785 30.2
    rp::place pn2 rp_lodrv_pn 9.645 30.2
    rp::place pnf rp_lodrv_pnf 24 31.28
    rp::place nnf rp_lodrv_nnf 24 35.86

    # capacitors, with the bias resistors between them and the ring
    rp::place cp rp_lodrv_cp 20.5 1.5
    rp::place cn rp_lodrv_cn 32.5 30
    rp::place rp rp_lodrv_rp 49.53 16.08
    rp::place rn rp_lodrv_rn 49.53 34.08

    rp::ring rp_lodrv driver

    # A: one met4 column from the first stages' gates to the NOR's
    set a 2.78
    foreach inst {np1 pp1 nn1 pn1} {
        lodrv::gate $inst $a m4
    }
    foreach inst {tn tp} {
        lodrv::bus $inst D $a m4
    }
    rp::wire m4 0.4 [list $a 1.3 $a 29.8]
    lassign [lodrv::box tn D] x0 y0 x1 y1
    lassign [lodrv::box pd D] px0 py0 px1 py1
    lodrv::paint m2 [expr {$x1 - 0.3}] $py0 $px1 $py1

    # LO
    set lo 1.965
    foreach inst {tn tp} {
        lodrv::bus $inst S $lo m3
    }
    rp::wire m3 0.4 [list $lo 13.575 $lo 19.655]
    rp::wire m3 0.5 [list -1.45 16.6 $lo 16.6]

    # P1, into the final stage's gates at its west end
    lassign [lodrv::box np1 D] x0 y0 x1 y1
    set y [expr {($y0 + $y1) / 2.0}]
    lodrv::paint m2 [expr {$x1 - 0.3}] $y0 3.845 $y1
    rp::via m2 m4 3.6 $y
    lodrv::bus pp1 D 6.2 m4
    set p1 9.36
    lodrv::gate npf $p1 m4
    lodrv::gate ppf $p1 m4
    rp::wire m4 0.4 [list 3.6 $y $p1 $y]
    lassign [lodrv::box pp1 D] x0 y0 x1 y1
    set y [expr {($y0 + $y1) / 2.0}]
    rp::wire m4 0.4 [list 6.2 $y $p1 $y $p1 1.3]

    # OP, from the west end of each final array to the bottom plate
    lassign [lodrv::box cp BOT] cx0
    set plate [expr {$cx0 + 0.14}]
    lodrv::drain npf $plate
    lodrv::drain ppf $plate

    # N1
    lassign [lodrv::box nn1 D] x0 y0 x1 y1
    lodrv::paint m2 $x0 $y0 6.445 $y1
    rp::via m2 m3 6.2 [expr {($y0 + $y1) / 2.0}]
    lodrv::bus pn1 D 6.2 m3
    lassign [lodrv::box pn1 D] x0 y0 x1 y1
    rp::wire m3 0.5 [list 6.2 26.63 6.2 [expr {($y0 + $y1) / 2.0}]]
    set n1 23.715
    lodrv::gate pnf $n1 m4
    lodrv::gate nnf $n1 m4
    lassign [lodrv::box pnf G m1] x0 y0
    set y [expr {$y0 + 0.07}]
    rp::wire m3 0.5 [list 6.2 $y $n1 $y]
    lassign [lodrv::box nnf G m1] x0 y0
    rp::wire m4 0.4 [list $n1 $y $n1 [expr {$y0 + 0.07}]]

    # NS: the NOR's series node, from S of pn1 to D of pn2 on met2
    lassign [lodrv::box pn1 S] x0 y0 x1 y1
    lassign [lodrv::box pn2 D] dx0 dy0 dx1 dy1
    lodrv::paint m2 [expr {$x1 - 0.3}] [expr {$y0 + 0.2}] 9.0 [expr {$y1 - 0.2}]
    lodrv::paint m2 8.6 [expr {$y0 + 0.2}] 9.0 [expr {$dy1 - 0.3}]
    lodrv::paint m2 8.6 [expr {$dy0 + 0.13}] [expr {$dx0 + 0.26}] [expr {$dy1 - 0.3}]

    # ON
    lassign [lodrv::box cn BOT] cx0
    set plate [expr {$cx0 + 0.14}]
    lodrv::drain pnf $plate
    lodrv::drain nnf $plate

    # EN
    lodrv::gate tn 4.5 m4
    rp::wire m4 0.6 [list 4.5 12.4 4.5 47.8]

    # ENB: down to the pull-down, with stubs to the NOR's ENB gates
    lodrv::gate tp 8.5 m4
    lodrv::gate pd 8.5 m4
    rp::wire m4 0.6 [list 8.5 13.6 8.5 47.8]
    lodrv::gate nn2 6.5 m3
    lodrv::gate pn2 9.9 m3
    foreach {inst x} {nn2 6.5  pn2 9.9} {
        lassign [lodrv::box $inst G m1] x0 y0
        set y [expr {$y0 + 0.07}]
        rp::via m3 m4 8.5 $y
        rp::wire m3 0.4 [list $x $y 8.5 $y]
    }

    # VDDA: a met4 trunk east of the west column, into every pfet ring
    set vdda 18.2
    rp::wire m4 0.6 [list $vdda 10.6 $vdda 47.8]
    rp::via m1 m4 [lodrv::side tp right] 20.5
    rp::wire m4 0.6 [list [lodrv::side tp right] 20.5 $vdda 20.5]
    foreach {a b} {pp1 ppf  pn1 pn2} {
        lassign [lodrv::box $a B] x0 y0 ax1
        lassign [lodrv::box $b B] bx0
        set top [expr {[lindex [lodrv::box $a D] 3] + 0.79}]
        lodrv::paint m1 [expr {$ax1 - 0.2}] $top [expr {$bx0 + 0.2}] [expr {$top + 0.41}]
    }
    foreach {x0 x1 y} [list 8.36 $vdda 10.775 [lodrv::side pn2 right] [lodrv::side pnf left] 33.785] {
        rp::via m1 m3 $x0 $y
        rp::via m3 m4 $vdda $y
        rp::wire m3 0.4 [list $x0 $y $x1 $y]
    }
    rp::via m1 m3 [lodrv::side pnf left] 33.785
    foreach inst {pp1 ppf pnf} {
        lodrv::tie $inst
    }
    lassign [lodrv::box pn2 S] x0 y0 x1 y1
    set x [lodrv::side pn2 right]
    rp::via m1 m2 $x [expr {($y0 + $y1) / 2.0}]
    lodrv::paint m2 [expr {$x1 - 0.26}] $y0 [expr {$x + 0.16}] $y1

    # VSSA: sources to their own rings, rings to the guard ring on met1
    foreach inst {np1 npf pd nn1 nn2 nnf} {
        lodrv::tie $inst
    }
    foreach inst {np1 npf} {
        set x [lodrv::side $inst left]
        lodrv::paint m1 [expr {$x + 0.2}] 0 [expr {$x + 0.8}] 0.7
    }
    lodrv::paint m1 0 11.9 1.0 12.5
    lodrv::paint m1 0 25.2 0.8 25.8
    lodrv::paint m1 6.3 13.1 7.3 13.7
    lodrv::paint m1 3.6 24.2 4.5 24.8
    set x [expr {[lodrv::side nnf left] + 1.2}]
    lodrv::paint m1 [expr {$x - 0.5}] 38.2 [expr {$x + 0.5}] 46.4
    foreach {inst y} {rp 16  rn 38} {
        set x [lodrv::side $inst right]
        lodrv::paint m1 $x [expr {$y - 0.3}] 53.5 [expr {$y + 0.3}]
    }

    # GP and GN: top plate to the resistor and out through the east side
    foreach {inst cap y} {rp cp 15  rn cn 33} {
        lassign [lodrv::box $inst R1] x0 y0 x1 y1
        set x [expr {($x0 + $x1) / 2.0}]
        rp::via m1 m4 $x $y
        lassign [lodrv::box $cap TOP] tx0 ty0 tx1
        rp::wire m4 0.8 [list [expr {$tx1 - 0.4}] $y 54.8 $y]
    }

    # VP and VN from the resistors' far ends to the north side
    lassign [lodrv::box rp R2] x0 y0 x1 y1
    set x [expr {($x0 + $x1) / 2.0}]
    set y [expr {($y0 + $y1) / 2.0}]
    rp::via m1 m2 $x $y
    rp::wire m2 0.5 [list $x $y 52.4 $y 52.4 47.85]
    lassign [lodrv::box rn R2] x0 y0 x1 y1
    set x [expr {($x0 + $x1) / 2.0}]
    set y [expr {($y0 + $y1) / 2.0}]
    rp::via m1 m2 $x $y
    rp::wire m2 0.5 [list $x $y $x 47.85]

    # ports, in the schematic's order
    rp::port LO   m3 -1700 16350 -1200 16850
    rp::port EN   m4 4200  47600 4800  48100
    rp::port ENB  m4 8200  47600 8800  48100
    rp::port GN   m4 54700 32600 55200 33400
    rp::port GP   m4 54700 14600 55200 15400
    rp::port VN   m2 49625 47600 50125 48100
    rp::port VP   m2 52150 47600 52650 48100
    rp::port VDDA m4 17900 47600 18500 48100
    rp::port VSSA m3 10000 -1700 12000 -1200
}

rp::write rp_lodrv build layout/rp_lodrv.tcl
