# ---------------------------------------------------------------------------
# rp_biasgen.tcl: bias generator placed and wired from the primitives
# ---------------------------------------------------------------------------

package require rajprim

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------

rp::floorplan rp_biasgen {
    part bias -inner {0 0 129 56} -width 1.7 -crossings {
        {VN   m2 bottom 49   0.78}
        {VCM  m3 bottom 51   1.2}
        {IREF m3 bottom 56   1.2}
        {VP   m3 bottom 92   1.2}
        {VDDA m3 top    30   1.6}
    }
    route VN -path {49 30 49 0} -width 0.5 -shield 0.5 -ends {m2 m2}
}

# ---------------------------------------------------------------------------
# Parts
# ---------------------------------------------------------------------------

# VGS multiplier and its 4:11 divider
rp::dnw_nfet rp_biasgen_diode -type nfet_01v8_lvt -w 4 -l 0.5 -nf 4
rp::polyres rp_biasgen_r1 -w 0.35 -l 20 -segments 4
rp::polyres rp_biasgen_r2 -w 0.35 -l 20 -segments 11

# follower bias mirror, VCM reference divider, follower and sink
rp::ccmirror rp_biasgen_mirror -type pfet_01v8_lvt -w 2 -l 4 -units 2 -ratio 5 -outputs joined
rp::polyres rp_biasgen_ra -w 0.35 -l 20 -segments 15
rp::switch_array rp_biasgen_follower -type nfet_03v3_nvt -w 5 -l 0.9 -nf 8
rp::switch_array rp_biasgen_sink -type nfet_01v8 -w 4 -l 0.5 -nf 4

# VP switch, VN filter and decoupling
rp::switch_array rp_biasgen_vp -type nfet_01v8 -w 5 -l 0.15 -nf 2
rp::polyres rp_biasgen_rf -w 0.35 -l 20 -segments 5
rp::moscap rp_biasgen_decap -w 8 -l 4 -nf 10 -rows 5
rp::mimcap rp_biasgen_mim -w 22.2 -l 22.2

# ---------------------------------------------------------------------------
# Wiring helpers, um
# ---------------------------------------------------------------------------

namespace eval biasgen {}

proc biasgen::um {nm} {
    return [expr {$nm / 1000.0}]
}

# Centre x and one end of an instance's port box
proc biasgen::box {inst port {layer ""}} {
    return [lmap v [lrange [rp::pin $inst $port $layer] 1 end] {um $v}]
}

# A via1 on the low or high end of a resistor's pad, and met2 from it to y
proc biasgen::pad {inst port end y} {
    lassign [box $inst $port] x0 y0 x1 y1
    set x [expr {($x0 + $x1) / 2.0}]
    set at [expr {$end eq "low" ? $y0 + 0.16 : $y1 - 0.16}]
    rp::via m1 m2 $x $at
    rp::wire m2 0.32 [list $x $at $x $y]
    return $x
}

# Resistor pads joined by a met3 track at y: {instance port end} each
proc biasgen::track {y args} {
    set xs [lmap pad $args {pad {*}$pad $y}]
    foreach x $xs {
        rp::via m2 m3 $x $y
    }
    rp::wire m3 0.4 [list [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y]
    return $xs
}

# A met4 column at x from a stack on one metal at y0 to one at y1
proc biasgen::column {x from y0 to y1} {
    rp::via $from m4 $x $y0
    rp::wire m4 0.4 [list $x $y0 $x $y1]
    rp::via $to m4 $x $y1
}

# The gate bar widened to hold a via1 at x, and met2 from it down to y
proc biasgen::gate {inst x y} {
    lassign [box $inst G m1] x0 y0 x1 y1
    set at [expr {$y1 - 0.16}]
    rp::paint m1 [rp::nm [expr {$x - 0.16}]] [rp::nm [expr {$y1 - 0.32}]] \
        [rp::nm [expr {$x + 0.16}]] [rp::nm $y1]
    rp::via m1 m2 $x $at
    rp::wire m2 0.32 [list $x $at $x $y]
}

# ---------------------------------------------------------------------------
# Assembly
# ---------------------------------------------------------------------------

rp::assemble rp_biasgen {

    # decoupling, with the VCM capacitors over it
    rp::place decap rp_biasgen_decap 1.745 2.24
    foreach {name x y} {cv1 1.5 1.5  cv2 24.54 1.5  cv3 1.5 24.54  cv4 24.54 24.54} {
        rp::place $name rp_biasgen_mim $x $y
    }
    rp::paint m3 1360 1360 46880 46880
    rp::paint m4 1550 1550 46690 46690

    # resistors, the VN filter mirrored so that its output faces the route
    rp::place rf rp_biasgen_rf 55.06 7.55 h
    rp::place r1 rp_biasgen_r1 57.49 7.55
    rp::place r2 rp_biasgen_r2 63.19 7.55
    rp::place ra rp_biasgen_ra 74.69 7.55
    rp::place rb rp_biasgen_ra 89.49 7.55

    # CMR capacitors
    rp::place cr1 rp_biasgen_mim 104.6 1.5
    rp::place cr2 rp_biasgen_mim 104.6 24.54
    rp::paint m3 104460 1360 126940 46880
    rp::paint m4 104650 1550 126750 46690

    # transistors and the mirror
    rp::place diode rp_biasgen_diode 52.665 37.76
    rp::place follower rp_biasgen_follower 63.205 36.3
    rp::place sink rp_biasgen_sink 78.105 36.2
    rp::place vp rp_biasgen_vp 87.105 36.2
    rp::place mirror rp_biasgen_mirror 2.285 51.38

    rp::ring rp_biasgen bias
    rp::routeAt rp_biasgen VN

    # IREF
    biasgen::track 1.2 {rf R1 low} {r1 R1 low}
    biasgen::column 54.95 m3 1.2 m2 40.8
    rp::wire m3 0.5 {56 1.2 56 -1.45}

    # G
    biasgen::track 2.2 {r1 R2 low} {r2 R1 low}
    biasgen::column 61.6 m3 2.2 m3 33.2
    biasgen::gate diode 53.36 33.2
    rp::via m2 m3 53.36 33.2
    rp::wire m3 0.4 {53.36 33.2 61.6 33.2}

    # VCM
    set a [biasgen::pad r2 R2 high 31.2]
    rp::via m2 m3 $a 31.2
    rp::wire m3 0.4 {51 31.2 79.8 31.2}
    rp::via m3 m4 51 31.2
    rp::wire m4 0.4 {46.2 31.2 51 31.2 51 0.9}
    rp::via m3 m4 51 0.9
    rp::wire m3 0.5 {51 0.9 51 -1.45}
    foreach {x y} {53.2 38.2  64 37.0  79.8 39.2} {
        biasgen::column $x m2 $y m3 31.2
    }
    lassign [biasgen::box diode PW] x0 y0 x1 y1
    set y [expr {($y0 + $y1) / 2.0}]
    rp::via m1 m3 56.8 $y
    rp::wire m3 0.4 [list 56.8 $y 53.2 $y]
    rp::via m3 m4 53.2 $y

    # CMR
    set a [biasgen::pad ra R2 high 32.1]
    rp::via m2 m3 $a 32.1
    set b [biasgen::pad rb R1 low 2.2]
    biasgen::column $b m2 2.2 m3 32.1
    biasgen::gate follower 70.16 32.1
    rp::via m2 m3 70.16 32.1
    rp::wire m3 0.4 {70.16 32.1 102.9 32.1}
    rp::via m3 m4 102.9 32.1
    rp::wire m4 0.4 {102.9 32.1 105.0 32.1}

    # D1
    biasgen::column 68 m2 40 m2 53.095
    biasgen::gate sink 81.0 34.2
    biasgen::column 81.0 m2 34.2 m2 53.095

    # Y
    set a [biasgen::pad ra R1 low 2.2]
    biasgen::column $a m2 2.2 m2 52.38
    lassign [biasgen::box mirror G] x0 y0 x1 y1
    set y [expr {$y1 - 0.57}]
    biasgen::gate mirror $a $y
    rp::via m2 m4 $a $y

    # VDDA
    rp::wire m3 0.94 {2.4 54.82 113.6 54.82}
    foreach x {4 24 44 64 84 104} {
        rp::via m1 m3 $x 54.555
    }
    foreach x {20 45 100} {
        biasgen::column $x m2 51.665 m3 54.82
    }
    rp::wire m3 0.6 {30 54.82 30 57.4}
    biasgen::gate vp 87.66 34.0
    biasgen::column 87.66 m2 34.0 m3 54.82
    lassign [biasgen::box diode NW] x0 y0 x1 y1
    set y [expr {($y0 + $y1) / 2.0}]
    biasgen::column 57.4 m1 $y m3 54.82

    # VP
    lassign [biasgen::box vp D] x0 y0 x1 y1
    set x [expr {($x0 + $x1) / 2.0}]
    rp::wire m2 0.26 [list $x $y1 $x 43.3]
    rp::via m2 m3 $x 43.3
    rp::wire m3 0.4 [list $x 43.3 92 43.3]
    biasgen::column 92 m3 43.3 m3 0.9
    rp::wire m3 0.5 {92 0.9 92 -1.45}

    # VN: from the route's inner end to the decoupling and the filter, and
    # through the ring to its pin
    lassign [lindex [rp::pins decap TOP] end] layer x0 y0 x1 y1
    set strap [biasgen::um [expr {($x0 + $x1) / 2}]]
    rp::wire m2 0.5 {49 30 49 30.6}
    set a [biasgen::pad rf R2 high 30.6]
    rp::wire m2 0.4 [list $strap 30.6 $a 30.6]
    rp::paint m2 48750 -1700 49250 0

    # VSSA: the substrate ties of every part joined to the ring on met1,
    # and the capacitors' bottom plates on met3
    foreach x {10 30} {
        rp::wire m1 0.6 [list $x 0 $x 1.2]
        rp::wire m3 0.6 [list $x 0 $x 1.6]
        rp::wire m3 0.6 [list [expr {$x + 100}] 0 [expr {$x + 100}] 1.6]
    }
    foreach y {10 30} {
        rp::wire m1 0.6 [list 0 $y 1.2 $y]
        rp::wire m3 0.6 [list 0 $y 1.6 $y]
        rp::wire m3 0.6 [list 126.7 $y 129 $y]
    }
    foreach x {52.8 59 67 80 95} {
        rp::wire m1 0.6 [list $x 0 $x 4.6]
    }
    foreach x {66.3 78.3 89} {
        rp::wire m1 0.6 [list $x 30.2 $x 35.2]
    }
    foreach {inst x y} {sink 77.205 37.0  vp 86.205 37.2} {
        lassign [biasgen::box $inst S] x0 y0 x1 y1
        rp::via m1 m2 $x $y
        rp::wire m2 0.6 [list $x $y [expr {$x0 + 0.3}] $y]
    }
    lassign [biasgen::box rb R2] x0 y0 x1 y1
    rp::paint m1 [rp::nm $x0] [rp::nm $y1] [rp::nm $x1] [rp::nm 30.2]

    # ports, in the schematic's order
    rp::port VDDA m3 29700 57200 30300 57700
    rp::port VSSA m3 10000 -1700 12000 -1200
    rp::port IREF m3 55750 -1700 56250 -1200
    rp::port VN   m2 48750 -1700 49250 -1200
    rp::port VP   m3 91750 -1700 92250 -1200
    rp::port VCM  m3 50750 -1700 51250 -1200
}

rp::write rp_biasgen build layout/rp_biasgen.tcl
