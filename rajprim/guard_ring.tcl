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
        if {abs($position * 1000.0 - $p) > 1e-6 || abs($width * 1000.0 - $g) > 1e-6
                || $p % [r grid] || $g % [r grid]} {
            error "$who: -gaps '$gap' is off the kit's [r grid] nm grid"
        }
        # the gap is centred on its position, so each half is on the grid
        if {$g % (2 * [r grid])} {
            error "$who: -gaps width $width um is not a multiple of\
                [expr {2 * [r grid] / 1000.0}] um, so the gap cannot be centred\
                on the kit's [r grid] nm grid"
        }
        foreach layer $layers {
            if {$layer ni {m2 m3 m4 m5}} {
                error "$who: -gaps layer '$layer' is not one of: m2, m3, m4, m5"
            }
            set least [expr {[r $layer.width] + 2 * [r $layer.space]}]
            if {$g < $least} {
                error "$who: -gaps width $width um on $layer is below\
                    [expr {$least / 1000.0}] um, one wire at minimum space\
                    ([ruleName $layer.width], [ruleName $layer.space])"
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

# The least inner side: each ring layer's hole must keep that layer's
# spacing across it.  Wide spacing is taken where the kit has one, because
# -width may exceed 3 um; met5's spacing sets the least in every case.
proc rp::ringInnerMin {{names {diff.space li.space m1.space.wide m2.space.wide
        m3.space.wide m4.space m5.space}}} {
    set least 0
    set rule ""
    foreach name $names {
        if {[r $name] > $least} {
            set least [r $name]
            set rule [ruleName $name]
        }
    }
    return [list $least $rule]
}

proc rp::guard_ring {cell args} {
    set widthMin [expr {[stackMin m1 m5] / 1000.0}]
    lassign [ringInnerMin] innerMin innerRule
    set innerMin [expr {$innerMin / 1000.0}]
    set spec [list \
        [list inner_w um 20 [list $innerMin 2000 $innerRule]] \
        [list inner_h um 20 [list $innerMin 2000 $innerRule]] \
        [list width um 1.7 [list $widthMin 20 [ruleName m5.width]]] \
        {gaps    any {}}]
    set o [options rp::guard_ring $spec $args]
    set w [nm [dict get $o inner_w]]
    set h [nm [dict get $o inner_h]]
    set rw [nm [dict get $o width]]
    set gaps [ringGaps rp::guard_ring [dict get $o gaps] $w $h]
    set plan [ringPlan $w $h $rw $gaps]
    ringCheck rp::guard_ring $plan $rw

    generate rp::guard_ring $cell {
        tapRing p 0 0 $w $h $rw
        dict for {side run} $plan {
            dict with run {
                dict for {layer spans} $metal {
                    foreach span $spans {
                        ringPaint $layer $axis $f0 $f1 {*}$span
                    }
                }
                dict for {cut spans} $vias {
                    foreach span $spans {
                        ringPaint $cut $axis [expr {$f0 + [dict get $margins $cut]}] \
                            [expr {$f1 - [dict get $margins $cut]}] {*}$span
                    }
                }
            }
        }

        # the met5 label goes on the longest met5 span of the bottom side, so
        # that a met5 gap there cannot leave it over empty space
        set longest {}
        foreach span [dict get $plan bottom metal m5] {
            if {![llength $longest]
                    || [lindex $span 1] - [lindex $span 0] > [lindex $longest 1] - [lindex $longest 0]} {
                set longest $span
            }
        }
        port VSS m1 0 [expr {-$rw}] $w 0
        port VSS m5 [lindex $longest 0] [expr {-$rw}] [lindex $longest 1] 0
        dict create ports [ports $cell] bbox [bbox] devices {} gaps $gaps
    }
}

# ---------------------------------------------------------------------------
# Plan of the upper layers
# ---------------------------------------------------------------------------
#
# Each side is a run along its own axis: {axis f0 f1 from to}, with the
# metal spans of m2 to m5 that no gap removes and the via spans between
# them.  The bottom and top runs own the corners; the via areas of the left
# and right runs stop short of theirs, because Magic cuts a merged L-shaped
# area into overlapping via arrays.  Each via runs where both its metals
# do, kept inside them by its margin across the run and at every metal end.

proc rp::ringPlan {w h rw gaps} {
    variable ringVias
    set sides [dict create \
        bottom [list x [expr {-$rw}] 0 [expr {-$rw}] [expr {$w + $rw}] 0] \
        top    [list x $h [expr {$h + $rw}] [expr {-$rw}] [expr {$w + $rw}] 0] \
        left   [list y [expr {-$rw}] 0 0 $h 1] \
        right  [list y $w [expr {$w + $rw}] 0 $h 1]]
    set plan [dict create]
    dict for {side run} $sides {
        lassign $run axis f0 f1 from to between
        set mine [lmap gap $gaps {
            expr {[lindex $gap 0] eq $side ? [lrange $gap 1 end] : [continue]}
        }]
        set metal [dict create]
        foreach layer {m2 m3 m4 m5} {
            dict set metal $layer [ringSpans $from $to $mine $layer]
        }
        set vias [dict create]
        set margins [dict create]
        foreach {below above cut} $ringVias {
            lassign [viaInfo $below] up name size margin
            dict set margins $cut $margin
            set spans [expr {$below eq "m1" ? [dict get $metal $above]
                : [intersect [dict get $metal $below] [dict get $metal $above]]}]
            set kept {}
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
                    lappend kept [list $a $b]
                }
            }
            dict set vias $cut $kept
        }
        dict set plan $side [dict create axis $axis f0 $f0 f1 $f1 from $from to $to \
            metal $metal vias $vias margins $margins]
    }
    return $plan
}

# Refuses gaps that leave a piece of metal under its layer's minimum width
# or area, or one that no via joins to the ring.  Pieces are the spans of
# a layer, joined across a corner where the side runs meet.
proc rp::ringCheck {who plan rw} {
    variable ringVias
    set parent [dict create]

    # nodes: the closed met1 ring, and each span of an upper layer
    dict set parent m1 m1
    dict for {side run} $plan {
        dict for {layer spans} [dict get $run metal] {
            for {set i 0} {$i < [llength $spans]} {incr i} {
                dict set parent [list $layer $side $i] [list $layer $side $i]
            }
        }
    }

    # spans of one layer that meet at a corner
    set joined [dict create]
    foreach layer {m2 m3 m4 m5} {
        foreach {owner end side} {bottom first left bottom last right top first left top last right} {
            set ownerSpans [dict get $plan $owner metal $layer]
            set sideSpans [dict get $plan $side metal $layer]
            set run [dict get $plan $side]
            if {![llength $ownerSpans] || ![llength $sideSpans]} {
                continue
            }
            # the owner's corner span always reaches the corner; a gap lies on the inner side
            if {$owner eq "bottom"} {
                set i 0
                set touches [expr {[lindex $sideSpans 0 0] == [dict get $run from]}]
            } else {
                set i [expr {[llength $sideSpans] - 1}]
                set touches [expr {[lindex $sideSpans end 1] == [dict get $run to]}]
            }
            set j [expr {$end eq "first" ? 0 : [llength $ownerSpans] - 1}]
            if {$touches} {
                set a [list $layer $owner $j]
                set b [list $layer $side $i]
                ringUnion parent $a $b
                dict set joined $a 1
                dict set joined $b 1
            }
        }
    }

    # width and area of each piece of one layer
    set pieces [dict create]
    dict for {node -} $parent {
        if {$node eq "m1"} {
            continue
        }
        lassign $node layer side i
        lassign [lindex [dict get $plan $side metal $layer] $i] a b
        set length [expr {$b - $a}]
        if {![dict exists $joined $node] && $length < [r $layer.width]} {
            error "$who: -gaps leave a strip of $layer [expr {$length / 1000.0}] um\
                long on the $side side at [expr {$a / 1000.0}] um, under the minimum\
                width of [expr {[r $layer.width] / 1000.0}] um ([ruleName $layer.width])"
        }
        dict lappend pieces [ringFind $parent $node] $node
    }
    dict for {root nodes} $pieces {
        set area 0
        foreach node $nodes {
            lassign $node layer side i
            lassign [lindex [dict get $plan $side metal $layer] $i] a b
            incr area [expr {($b - $a) * $rw}]
        }
        lassign [lindex $nodes 0] layer side i
        if {$area < [r $layer.area]} {
            lassign [lindex [dict get $plan $side metal $layer] $i] a b
            error "$who: -gaps leave a piece of $layer of [expr {$area / 1.0e6}] um2\
                on the $side side from [expr {$a / 1000.0}] to [expr {$b / 1000.0}] um,\
                under the minimum area of [expr {[r $layer.area] / 1.0e6}] um2\
                ([ruleName $layer.area])"
        }
    }

    # vias join the layers; every piece must reach met1
    dict for {side run} $plan {
        foreach {below above cut} $ringVias {
            foreach via [dict get $run vias $cut] {
                lassign $via a b
                set upper [ringSpanAt $run $above $side $a $b]
                set lower [expr {$below eq "m1" ? "m1" : [ringSpanAt $run $below $side $a $b]}]
                ringUnion parent $lower $upper
            }
        }
    }
    set ground [ringFind $parent m1]
    dict for {node -} $parent {
        if {[ringFind $parent $node] ne $ground} {
            lassign $node layer side i
            lassign [lindex [dict get $plan $side metal $layer] $i] a b
            error "$who: -gaps leave a piece of $layer on the $side side from\
                [expr {$a / 1000.0}] to [expr {$b / 1000.0}] um that no via joins\
                to the ring"
        }
    }
}

# The span of a layer on a side that holds [a, b]
proc rp::ringSpanAt {run layer side a b} {
    set i 0
    foreach span [dict get $run metal $layer] {
        if {[lindex $span 0] <= $a && $b <= [lindex $span 1]} {
            return [list $layer $side $i]
        }
        incr i
    }
    error "rp::guard_ring: a via on $side at $a..$b nm lies outside its $layer"
}

proc rp::ringFind {parent node} {
    while {[dict get $parent $node] ne $node} {
        set node [dict get $parent $node]
    }
    return $node
}

proc rp::ringUnion {parentVar a b} {
    upvar 1 $parentVar parent
    set ra [ringFind $parent $a]
    set rb [ringFind $parent $b]
    if {$ra ne $rb} {
        dict set parent $ra $rb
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
