# ---------------------------------------------------------------------------
# rp_enls.tcl: channel enable level shifter
# ---------------------------------------------------------------------------

package require rajprim

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------

# The inner box closes on the parts at the least tap spacing, and on the
# pfets' n-wells at the least p-tap to n-well spacing, so it is not at 0 0.
rp::floorplan rp_enls {
    part enls -inner {0.09 0.13 11.48 10.75} -width 1.6 -crossings {
        {EN18 m3 top    1.425  1.2}
        {VDDA m3 top    3.35   1.2}
        {EN   m3 bottom 7.715  1.2}
        {ENB  m3 bottom 10.145 1.2}
    }
}

# ---------------------------------------------------------------------------
# Parts
# ---------------------------------------------------------------------------

rp::switch_array rp_enls_pd -type nfet_01v8 -w 0.78 -l 4 -nf 1 -gate bottom
rp::switch_array rp_enls_n -type nfet_01v8 -w 1 -l 0.15 -nf 1 -gate bottom
rp::switch_array rp_enls_p -type pfet_01v8 -w 2 -l 0.15 -nf 1 -gate bottom
rp::polyres rp_enls_r -w 0.35 -l 4 -segments 1

# ---------------------------------------------------------------------------
# Wiring helpers, um
# ---------------------------------------------------------------------------

namespace eval enls {}

proc enls::um {nm} {
    return [expr {$nm / 1000.0}]
}

# Centre of an instance's port box
proc enls::centre {inst port {layer ""}} {
    lassign [lrange [rp::pin $inst $port $layer] 1 end] x0 y0 x1 y1
    return [list [um [expr {($x0 + $x1) / 2}]] [um [expr {($y0 + $y1) / 2}]]]
}

# A stack from the gate bar up to met3
proc enls::gate {inst} {
    set at [centre $inst G]
    rp::via m1 m3 {*}$at
    return $at
}

# The S bus joined on met2 to one side of the body ring
proc enls::tie {inst {side left}} {
    lassign [rp::pin $inst B] layer rx0 ry0 rx1
    if {$side eq "left"} {
        set x [um [expr {$rx0 + [rp::tapWidth] / 2}]]
    } else {
        set x [um [expr {$rx1 - [rp::tapWidth] / 2}]]
    }
    lassign [centre $inst S] sx y
    rp::via m1 m2 $x $y
    rp::wire m2 0.3 [list $x $y $sx $y]
}

# The D bus run out on met2 to x
proc enls::drain {inst x} {
    lassign [centre $inst D] dx y
    rp::wire m2 0.3 [list $dx $y $x $y]
    return $y
}

# ---------------------------------------------------------------------------
# Assembly
# ---------------------------------------------------------------------------

rp::assemble rp_enls {

    # inverters, pull-down across their top and the gate resistors
    rp::place na rp_enls_n 1.085 1.6
    rp::place pa rp_enls_p 1.085 4.83
    rp::place nb rp_enls_n 4.935 1.6
    rp::place pb rp_enls_p 4.935 4.83
    rp::place pd rp_enls_pd 5.615 9.28 180
    rp::place re rp_enls_r 7.54 7.29 v
    rp::place rb rp_enls_r 9.97 7.29 v

    rp::ring rp_enls enls

    # EN18
    foreach inst {na pa} {
        enls::gate $inst
    }
    rp::via m2 m3 {*}[enls::centre pd D]
    rp::wire m3 0.4 {1.425 1.245 1.425 10.55}
    rp::wire m3 0.5 {1.425 10.55 1.425 12.1}

    # X
    set low [enls::drain na 2.245]
    enls::drain pa 2.245
    rp::wire m2 0.3 [list 2.245 $low 2.245 8.3]
    rp::via m2 m3 2.245 8.3
    foreach inst {nb pb} {
        enls::gate $inst
    }
    rp::wire m3 0.4 {5.275 1.245 5.275 8.3}
    lassign [enls::centre rb R1] x
    rp::via m1 m3 $x 8.3
    rp::wire m3 0.4 [list 2.245 8.3 $x 8.3]

    # Y
    set low [enls::drain nb 6.095]
    enls::drain pb 6.095
    lassign [enls::centre re R1] x
    rp::wire m2 0.3 [list 6.095 $low 6.095 7.7 $x 7.7]
    rp::via m1 m2 $x 7.7

    # EN and ENB, from the low ends of the resistors
    foreach {inst net} {re EN rb ENB} {
        lassign [enls::centre $inst R2] x
        rp::via m1 m3 $x 1.6
        rp::wire m3 0.5 [list $x 1.6 $x -1.22]
    }

    # VDDA: pull-down gate, the pfet rings joined on met1, and their sources
    lassign [enls::centre pd G] x y
    rp::via m1 m3 3.35 $y
    rp::wire m3 0.5 [list 3.35 $y 3.35 12.1]
    rp::paint m1 2450 7100 4250 7510
    rp::via m1 m2 3.35 7.305
    rp::wire m2 0.3 [list 3.35 7.305 3.35 $y]
    foreach inst {pa pb} {
        enls::tie $inst
    }

    # VSSA: nfet sources, and every p+ ring strapped to the guard ring
    foreach inst {na nb} {
        enls::tie $inst
    }
    enls::tie pd right
    foreach x {1.7 5.6 8.3 10.7} {
        rp::wire m1 0.6 [list $x 0.13 $x 0.5]
    }
    rp::wire m1 0.6 {5.5 10.4 5.5 10.75}
    rp::wire m1 0.6 {11.1 5.0 11.48 5.0}

    # ports, in the schematic's order
    rp::port EN18 m3 1175 11850 1675 12350
    rp::port EN   m3 7465 -1470 7965 -970
    rp::port ENB  m3 9895 -1470 10395 -970
    rp::port VDDA m3 3100 11850 3600 12350
    rp::port VSSA m3 3000 -1470 5000 -970
}

rp::write rp_enls build layout/rp_enls.tcl
