# ---------------------------------------------------------------------------
# guard_ring.tcl: substrate guard ring with a via stack to met5
# ---------------------------------------------------------------------------

namespace eval rp {
    # metal above each via, and the layers a gap on a metal removes
    variable ringVias {
        m1 m2 via1
        m2 m3 via2
        m3 m4 via3
        m4 m5 via4
    }
}

# A gap is {side position width layers}: side bottom, top, left or right;
# position the gap's centre in um along that side of the inner box, from
# its lower or left corner; width in um; layers any of m2 to m5.  Each gap
# must lie on the inner box's side and leave room for one wire of its
# layer's minimum width at minimum space on both sides.
proc rp::ringGaps {who gaps innerW innerH} {
    set checked {}
    foreach gap $gaps {
        if {[llength $gap] != 4} {
            error "$who: -gaps entry '$gap' is not {side position width layers}"
        }
        lassign $gap side position width layers
        if {$side ni {bottom top left right}} {
            error "$who: -gaps side '$side' is not one of: bottom, top, left, right"
        }
        foreach v [list $position $width] {
            if {![string is double -strict $v]} {
                error "$who: -gaps '$gap': '$v' is not a length in um"
            }
        }
        if {![llength $layers]} {
            error "$who: -gaps '$gap' names no layer"
        }
        set p [nm $position]
        set g [nm $width]
        if {$p % [r grid] || $g % [r grid]} {
            error "$who: -gaps '$gap' is off the kit's [r grid] nm grid"
        }
        foreach layer $layers {
            if {$layer ni {m2 m3 m4 m5}} {
                error "$who: -gaps layer '$layer' is not one of: m2, m3, m4, m5"
            }
            set least [expr {[r $layer.width] + 2 * [r $layer.space]}]
            if {$g < $least} {
                error "$who: -gaps width $width um on $layer is below\
                    [expr {$least / 1000.0}] um, one wire at minimum space\
                    ($layer.1, $layer.2)"
            }
        }
        set length [expr {$side in {bottom top} ? $innerW : $innerH}]
        if {$p - $g / 2 < 0 || $p + $g / 2 > $length} {
            error "$who: -gaps '$gap' does not lie on the $side side, which is\
                [expr {$length / 1000.0}] um long"
        }
        lappend checked [list $side [expr {$p - $g / 2}] [expr {$p + $g / 2}] $layers]
    }
    return $checked
}

proc rp::guard_ring {cell args} {
    set spec {
        {inner_w um 20  {1 2000}}
        {inner_h um 20  {1 2000}}
        {width   um 1.7 {1.7 20 m5.1}}
        {gaps    any {}}
    }
    set o [options rp::guard_ring $spec $args]
    set w [nm [dict get $o inner_w]]
    set h [nm [dict get $o inner_h]]
    set rw [nm [dict get $o width]]
    set gaps [ringGaps rp::guard_ring [dict get $o gaps] $w $h]

    generate rp::guard_ring $cell {
        tapRing p 0 0 $w $h $rw

        # each side as a run along its own axis: {axis fixed0 fixed1 from
        # to}.  The bottom and top runs own the corners; the via areas of
        # the left and right runs stop short of theirs, because Magic cuts
        # a merged L-shaped area into overlapping via arrays.
        set sides [dict create \
            bottom [list x [expr {-$rw}] 0 [expr {-$rw}] [expr {$w + $rw}] 0] \
            top    [list x $h [expr {$h + $rw}] [expr {-$rw}] [expr {$w + $rw}] 0] \
            left   [list y [expr {-$rw}] 0 0 $h 1] \
            right  [list y $w [expr {$w + $rw}] 0 $h 1]]
        dict for {side run} $sides {
            set mine [lmap gap $gaps {
                expr {[lindex $gap 0] eq $side ? [lrange $gap 1 end] : [continue]}
            }]
            ringRun {*}$run $mine
        }

        port VSS m1 0 [expr {-$rw}] $w 0
        port VSS m5 0 [expr {-$rw}] $w 0
        dict create ports [ports $cell] bbox [bbox] devices {} gaps $gaps
    }
}

# One side of the ring: each metal from m2 to m5 runs along it but for
# the gaps on that metal; each via runs where both its metals do, kept
# inside them by its margin across the run and at every metal end.
proc rp::ringRun {axis f0 f1 from to between gaps} {
    variable ringVias
    foreach layer {m2 m3 m4 m5} {
        set runs($layer) [ringSpans $from $to $gaps $layer]
        foreach span $runs($layer) {
            ringPaint $layer $axis $f0 $f1 {*}$span
        }
    }
    foreach {below above cut} $ringVias {
        lassign [viaInfo $below] up name size margin
        set spans [expr {$below eq "m1" ? $runs($above) : [intersect $runs($below) $runs($above)]}]
        foreach span $spans {
            lassign $span a b
            set a [expr {$a + $margin}]
            set b [expr {$b - $margin}]
            if {$between} {
                set keep [expr {[viaAreaSpace $below] - $margin}]
                set a [expr {max($a, $from + $keep)}]
                set b [expr {min($b, $to - $keep)}]
            }
            if {$b - $a >= $size} {
                ringPaint $cut $axis [expr {$f0 + $margin}] [expr {$f1 - $margin}] $a $b
            }
        }
    }
}

# Spans of [from, to] that no gap on the layer removes.
proc rp::ringSpans {from to gaps layer} {
    set spans [list [list $from $to]]
    foreach gap $gaps {
        lassign $gap g0 g1 layers
        if {$layer ni $layers} {
            continue
        }
        set next {}
        foreach span $spans {
            lassign $span a b
            if {$g1 <= $a || $g0 >= $b} {
                lappend next $span
                continue
            }
            if {$g0 > $a} {
                lappend next [list $a $g0]
            }
            if {$g1 < $b} {
                lappend next [list $g1 $b]
            }
        }
        set spans $next
    }
    return $spans
}

proc rp::intersect {spansA spansB} {
    set out {}
    foreach a $spansA {
        foreach b $spansB {
            set lo [expr {max([lindex $a 0], [lindex $b 0])}]
            set hi [expr {min([lindex $a 1], [lindex $b 1])}]
            if {$hi > $lo} {
                lappend out [list $lo $hi]
            }
        }
    }
    return $out
}

proc rp::ringPaint {layer axis f0 f1 a b} {
    if {$axis eq "x"} {
        paint $layer $a $f0 $b $f1
    } else {
        paint $layer $f0 $a $f1 $b
    }
}
