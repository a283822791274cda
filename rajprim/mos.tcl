# ---------------------------------------------------------------------------
# mos.tcl: the one proc that draws MOS transistors
# ---------------------------------------------------------------------------

namespace eval rp {
    # type: Magic gate layer, diffusion, diffusion contact, model, min L rule
    variable mosTypes {
        nfet_01v8     {nfet    ndiff ndiffc sky130_fd_pr__nfet_01v8     poly.width}
        nfet_01v8_lvt {nfetlvt ndiff ndiffc sky130_fd_pr__nfet_01v8_lvt poly.width}
        pfet_01v8     {pfet    pdiff pdiffc sky130_fd_pr__pfet_01v8     poly.width}
        pfet_01v8_lvt {pfetlvt pdiff pdiffc sky130_fd_pr__pfet_01v8_lvt pfetlvt.l.min}
    }
}

proc rp::mosType {type} {
    variable mosTypes
    if {![dict exists $mosTypes $type]} {
        error "rp::mos: -type '$type' is not one of: [join [dict keys $mosTypes] {, }]"
    }
    return [dict get $mosTypes $type]
}

proc rp::mosPolarity {type} {
    return [string index $type 0]
}

# ---------------------------------------------------------------------------
# Geometry of a row, without painting
# ---------------------------------------------------------------------------
#
# Fingers run vertically; the diffusion is a horizontal strip from x to
# x + length, y to y + w.  Columns alternate contact, gate, contact; the
# first contact is S.  Dummies add a gate and an end contact at each end.

proc rp::mosPlan {o} {
    set w  [nm [dict get $o w]]
    set l  [nm [dict get $o l]]
    set nf [dict get $o nf]
    set x  [nm [dict get $o x]]
    set y  [nm [dict get $o y]]

    set inner [expr {2 * [r licon.gate.space] + [r licon.size]}]
    set end [expr {max([r diff.ext.gate], \
        [r licon.gate.space] + [r licon.size] + [r diff.licon.encl])}]

    # nets of the contact columns, left to right
    set nets {}
    set gates {}
    set kinds {}
    if {[dict get $o dummies]} {
        lappend nets dummy
        lappend gates dummy
    }
    for {set i 0} {$i <= $nf} {incr i} {
        lappend nets [expr {$i % 2 ? "d" : "s"}]
        if {$i < $nf} {
            lappend gates active
        }
    }
    if {[dict get $o dummies]} {
        lappend gates dummy
        lappend nets dummy
    }

    # x of every column
    set columns {}
    set gateBoxes {}
    set cursor $x
    set last [expr {[llength $nets] - 1}]
    for {set i 0} {$i <= $last} {incr i} {
        set width [expr {($i == 0 || $i == $last) ? $end : $inner}]
        if {$i == 0} {
            set c0 [expr {$cursor + $end - [r licon.gate.space] - [r licon.size]}]
        } else {
            set c0 [expr {$cursor + [r licon.gate.space]}]
        }
        lappend columns [list [lindex $nets $i] $c0 [expr {$c0 + [r licon.size]}]]
        set cursor [expr {$cursor + $width}]
        if {$i < $last} {
            lappend gateBoxes [list [lindex $gates $i] $cursor [expr {$cursor + $l}]]
            set cursor [expr {$cursor + $l}]
        }
    }
    dict set plan diff [list $x $y $cursor [expr {$y + $w}]]
    dict set plan columns $columns
    dict set plan gates $gateBoxes
    dict set plan w $w
    dict set plan l $l
    return $plan
}

# ---------------------------------------------------------------------------
# rp::mos
# ---------------------------------------------------------------------------

proc rp::mosSpec {} {
    variable mosTypes
    set wMin [expr {[r fet.width.min] / 1000.0}]
    set lMin [expr {[r poly.width] / 1000.0}]
    return [list \
        [list type    enum nfet_01v8 [dict keys $mosTypes]] \
        [list w       um   1.0       [list $wMin 50 [ruleName fet.width.min]]] \
        [list l       um   $lMin     [list $lMin 20 [ruleName poly.width]]] \
        [list nf      int  1         {1 200}] \
        [list gate    enum bottom    {bottom top both}] \
        [list dummies bool 0] \
        [list straps  enum m1        {m1 m2}] \
        [list x       um   0         {}] \
        [list y       um   0         {}] \
        [list d       net  D] \
        [list g       net  G] \
        [list s       net  S] \
        [list b       net  B] \
        [list dummy   net  B]]
}

# Checks the options of rp::mos; callers use it to validate before they
# start a cell.
proc rp::mosCheck {who argv} {
    set o [options $who [mosSpec] $argv]
    lassign [mosType [dict get $o type]] gate diff contact model lminRule
    set lmin [r $lminRule]
    if {[nm [dict get $o l]] < $lmin} {
        error "$who: -l [dict get $o l] um is below the kit's minimum of\
            [expr {$lmin / 1000.0}] um for [dict get $o type] ([ruleName $lminRule])"
    }
    if {[dict get $o straps] eq "m2"} {
        set need [busRoom]
        if {[nm [dict get $o w]] < $need} {
            error "$who: -w [dict get $o w] um is below [expr {$need / 1000.0}] um,\
                the least that holds an S and a D bus on met2 (-straps m2)"
        }
    }
    return $o
}

# Height of the smallest met2 bus: a via1 area with met1 beyond it above
# and below (via.5a).
proc rp::strapBus {} {
    lassign [viaInfo m1] above cut size margin
    return [expr {$size + 2 * $margin}]
}

# Least finger width that holds an S and a D bus on met2.
proc rp::busRoom {} {
    return [expr {2 * [strapBus] + [r m2.space]}]
}

# Height of each met2 bus over a finger of width w.  A bus stays at
# m2.wide until halving at the wide spacing gives more, because a wider
# bus needs m2.space.wide to the other one.
proc rp::busHeight {w} {
    set narrow [expr {min([r m2.wide], ($w - [r m2.space]) / 2)}]
    set wide [expr {($w - [r m2.space.wide]) / 2}]
    return [expr {max($narrow, $wide) / [r grid] * [r grid]}]
}

# Gap from the diffusion edge to the gate bar.  Binding are the S/D li,
# which reaches past the diffusion, the poly contact to diffusion, and the
# nitride cut around that contact to the gate.
proc rp::gateGap {} {
    set liPast [expr {[r li.licon.encl1] - [r diff.licon.encl1]}]
    set byLi [expr {[r li.space] + $liPast}]
    set byPc [expr {[r pc.diff.space] - [r poly.licon.encl1]}]
    return [snap [expr {max($byLi, $byPc, [r poly.diff.space])}]]
}

proc rp::mos {args} {
    set o [mosCheck rp::mos $args]
    current
    lassign [mosType [dict get $o type]] gateLayer diffLayer contactLayer model
    set plan [mosPlan $o]
    lassign [dict get $plan diff] dx0 dy0 dx1 dy1
    set w [dict get $plan w]
    set l [dict get $plan l]
    set net [dict create s [dict get $o s] d [dict get $o d] dummy [dict get $o dummy]]

    # diffusion and contacts
    paint $diffLayer $dx0 $dy0 $dx1 $dy1
    set cy0 [expr {$dy0 + [r diff.licon.encl1]}]
    set cy1 [expr {$dy1 - [r diff.licon.encl1]}]
    set liPast [expr {[r li.licon.encl1] - [r diff.licon.encl1]}]
    # met1 strips as wide as a via1 area, so a via to a bus sits flush in
    # the strip with met1 beyond it above and below
    lassign [viaInfo m1] above cut viaSize margin
    set stripPast [snap [expr {max([r m1.mcon.encl], ($viaSize - [r licon.size]) / 2.0)}]]
    set strips {}
    foreach column [dict get $plan columns] {
        lassign $column which c0 c1
        paint $contactLayer $c0 $cy0 $c1 $cy1
        paint li $c0 [expr {$dy0 - $liPast}] $c1 [expr {$dy1 + $liPast}]
        paint mcon $c0 $cy0 $c1 $cy1
        set m0 [expr {$c0 - $stripPast}]
        set m1 [expr {$c1 + $stripPast}]
        paint m1 $m0 $dy0 $m1 $dy1
        lappend strips [list [dict get $net $which] $which $m0 $dy0 $m1 $dy1]
    }

    # gates
    set gap [gateGap]
    set barH [expr {[r licon.size] + 2 * [r poly.licon.encl1]}]
    set sides [dict get {bottom {bottom} top {top} both {bottom top}} [dict get $o gate]]
    set padSide [expr {[dict get $o gate] eq "bottom" ? "top" : "bottom"}]
    set barY [dict create \
        bottom [list [expr {$dy0 - $gap - $barH}] [expr {$dy0 - $gap}]] \
        top    [list [expr {$dy1 + $gap}] [expr {$dy1 + $gap + $barH}]]]
    set active [lmap g [dict get $plan gates] {
        expr {[lindex $g 0] eq "active" ? $g : [continue]}
    }]
    set ax0 [lindex $active 0 1]
    set ax1 [lindex $active end 2]
    set barMin [expr {[r licon.size] + 2 * [r poly.licon.encl]}]
    if {$ax1 - $ax0 < $barMin} {
        set grow [snap [expr {($barMin - ($ax1 - $ax0)) / 2.0}]]
        set ax0 [expr {$ax0 - $grow}]
        set ax1 [expr {$ax1 + $grow}]
    }

    set gateBars {}
    foreach g [dict get $plan gates] {
        lassign $g kind gx0 gx1
        set py0 [expr {$dy0 - [r poly.endcap]}]
        set py1 [expr {$dy1 + [r poly.endcap]}]
        set reach [expr {$kind eq "active" ? $sides : [list $padSide]}]
        if {"bottom" in $reach} {
            set py0 [lindex [dict get $barY bottom] 0]
        }
        if {"top" in $reach} {
            set py1 [lindex [dict get $barY top] 1]
        }
        paint poly $gx0 $py0 $gx1 $py1
        paint $gateLayer $gx0 $dy0 $gx1 $dy1
    }

    foreach side $sides {
        lassign [dict get $barY $side] by0 by1
        paint poly $ax0 $by0 $ax1 $by1
        paint li $ax0 $by0 $ax1 $by1
        set px0 [expr {$ax0 + [r poly.licon.encl]}]
        set px1 [expr {$ax1 - [r poly.licon.encl]}]
        set py0 [expr {$by0 + [r poly.licon.encl1]}]
        set py1 [expr {$by1 - [r poly.licon.encl1]}]
        paint pc $px0 $py0 $px1 $py1
        paint mcon $px0 $py0 $px1 $py1
        set bar [list [expr {$px0 - [r m1.mcon.encl1]}] [expr {$py0 - [r m1.mcon.encl]}] \
                      [expr {$px1 + [r m1.mcon.encl1]}] [expr {$py1 + [r m1.mcon.encl]}]]
        # Over a single short gate the bar falls under met1's least area, and
        # nothing joins it when the gate has one side, so it is widened.
        set bar [widen $bar [r m1.area]]
        paint m1 {*}$bar
        lappend gateBars $bar
    }

    # dummy gates: a poly pad that reaches outwards over the end contact,
    # tied by li to that contact, so gate and outer diffusion are one net
    if {[dict get $o dummies]} {
        lassign [dict get $barY $padSide] by0 by1
        set padW [expr {[r licon.size] + 2 * [r poly.licon.encl]}]
        set columns [dict get $plan columns]
        foreach g [list [lindex [dict get $plan gates] 0] [lindex [dict get $plan gates] end]] \
                column [list [lindex $columns 0] [lindex $columns end]] \
                outward {-1 1} {
            lassign $g kind gx0 gx1
            lassign $column which c0 c1
            if {$outward > 0} {
                set qx0 $gx0
                set qx1 [expr {max($gx0 + $padW, $c1)}]
            } else {
                set qx0 [expr {min($gx1 - $padW, $c0)}]
                set qx1 $gx1
            }
            paint poly $qx0 $by0 $qx1 $by1
            set pcx0 [expr {$outward > 0 ? $gx0 + [r poly.licon.encl] : $gx1 - $padW + [r poly.licon.encl]}]
            paint pc $pcx0 [expr {$by0 + [r poly.licon.encl1]}] \
                [expr {$pcx0 + [r licon.size]}] [expr {$by1 - [r poly.licon.encl1]}]
            paint li $qx0 $by0 $qx1 $by1
            if {$padSide eq "bottom"} {
                paint li $c0 $by0 $c1 $dy0
            } else {
                paint li $c0 $dy1 $c1 $by1
            }
        }
    }

    # met2 buses: S in the lower half, D in the upper half
    set buses {}
    if {[dict get $o straps] eq "m2"} {
        set half [busHeight $w]
        set busY [dict create s [list $dy0 [expr {$dy0 + $half}]] \
                              d [list [expr {$dy1 - $half}] $dy1]]
        lassign [viaInfo m1] above cut size margin
        foreach which {s d} {
            lassign [dict get $busY $which] by0 by1
            set mine [lmap strip $strips {expr {[lindex $strip 1] eq $which ? $strip : [continue]}}]
            if {![llength $mine]} {
                continue
            }
            set bx0 {}
            set bx1 {}
            foreach strip $mine {
                lassign $strip name kind sx0 sy0 sx1 sy1
                paint via1 $sx0 [expr {$by0 + $margin}] $sx1 [expr {$by1 - $margin}]
                lappend bx0 $sx0
                lappend bx1 $sx1
            }
            set bus [list [tcl::mathfunc::min {*}$bx0] $by0 [tcl::mathfunc::max {*}$bx1] $by1]
            paint m2 {*}$bus
            dict set buses $which $bus
        }
    }

    # devices as the netlist writes them
    set wUm [expr {$w / 1000.0}]
    set lUm [expr {$l / 1000.0}]
    set nf [dict get $o nf]
    set b [dict get $o b]
    set prefix [expr {[mosPolarity [dict get $o type]] eq "n" ? "MN" : "MP"}]
    device $prefix $model [list [dict get $o d] [dict get $o g] [dict get $o s] $b] \
        [list L $lUm W [fmt [expr {$wUm * $nf}]] nf $nf]
    if {[dict get $o dummies]} {
        set columns [dict get $plan columns]
        foreach inner [list [lindex $columns 1 0] [lindex $columns end-1 0]] {
            device ${prefix}D $model [list [dict get $net $inner] [dict get $o dummy] \
                [dict get $o dummy] $b] [list L $lUm W [fmt $wUm] nf 1]
        }
    }

    # extent of everything drawn
    set xs [list $dx0 $dx1 $ax0 $ax1]
    set ys [list $dy0 $dy1]
    foreach s $strips {
        lappend xs [lindex $s 2] [lindex $s 4]
    }
    foreach bar $gateBars {
        lappend xs [lindex $bar 0] [lindex $bar 2]
        lappend ys [lindex $bar 1] [lindex $bar 3]
    }
    foreach side [concat $sides [expr {[dict get $o dummies] ? $padSide : ""}]] {
        lappend ys {*}[dict get $barY $side]
    }
    if {[dict get $o dummies]} {
        set padW [expr {[r licon.size] + 2 * [r poly.licon.encl]}]
        lappend xs [expr {[lindex [dict get $plan gates] 0 2] - $padW}] \
            [expr {[lindex [dict get $plan gates] end 1] + $padW}]
    }
    set extent [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                     [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
    return [dict create diff [dict get $plan diff] extent $extent strips $strips \
        gatebars $gateBars buses $buses model $model]
}

# Widens a box about its centre until it holds the area given.
proc rp::widen {box area} {
    lassign $box x0 y0 x1 y1
    set least [snap [expr {double($area) / ($y1 - $y0)}]]
    if {$x1 - $x0 >= $least} {
        return $box
    }
    set grow [snap [expr {($least - ($x1 - $x0)) / 2.0}]]
    return [list [expr {$x0 - $grow}] $y0 [expr {$x1 + $grow}] $y1]
}

# Numbers as the netlist prints them: no trailing zeros.
proc rp::fmt {value} {
    set text [format %.4f $value]
    set text [string trimright [string trimright $text 0] .]
    return $text
}
