# ---------------------------------------------------------------------------
# shield_route.tcl: met2 net between VSS shields and planes
# ---------------------------------------------------------------------------

namespace eval rp {}

# ---------------------------------------------------------------------------
# Path
# ---------------------------------------------------------------------------

proc rp::routePoint {point} {
    lassign $point x y
    return "([fmt [expr {$x / 1000.0}]], [fmt [expr {$y / 1000.0}]]) um"
}

# The points of -path in nm
proc rp::routePoints {who path} {
    if {[catch {llength $path} count]} {
        error "$who: -path '$path' is not a list of x y pairs in um"
    }
    if {$count % 2} {
        error "$who: -path holds $count numbers, not x y pairs"
    }
    if {$count < 4} {
        error "$who: -path needs at least two points, got [expr {$count / 2}]"
    }
    foreach value $path {
        checkOption $who path um {} $value
    }
    set points {}
    foreach {x y} $path {
        lappend points [list [nm $x] [nm $y]]
    }

    set before {}
    for {set i 1} {$i < [llength $points]} {incr i} {
        set a [lindex $points [expr {$i - 1}]]
        set b [lindex $points $i]
        set dx [expr {[lindex $b 0] - [lindex $a 0]}]
        set dy [expr {[lindex $b 1] - [lindex $a 1]}]
        if {$dx == 0 && $dy == 0} {
            error "$who: -path segment $i has zero length at [routePoint $a]"
        }
        if {$dx != 0 && $dy != 0} {
            error "$who: -path segment $i from [routePoint $a] to [routePoint $b]\
                is neither horizontal nor vertical"
        }
        set direction [list [expr {($dx > 0) - ($dx < 0)}] [expr {($dy > 0) - ($dy < 0)}]]
        if {[llength $before] && [lindex $before 0] == -[lindex $direction 0]
                && [lindex $before 1] == -[lindex $direction 1]} {
            error "$who: -path turns straight back at [routePoint $a],\
                between segments [expr {$i - 1}] and $i"
        }
        set before $direction
    }
    return $points
}

# Merges points where the path runs straight on, so that the plan sees
# one segment there.  Returns the merged points and, for each merged
# segment, the first and last of the -path segments it holds.
proc rp::routeMerge {points} {
    set merged [list [lindex $points 0]]
    set numbers {}
    set last [expr {[llength $points] - 1}]
    for {set i 1} {$i <= $last} {incr i} {
        if {$i < $last} {
            lassign [lindex $points [expr {$i - 1}]] ax ay
            lassign [lindex $points $i] bx by
            lassign [lindex $points [expr {$i + 1}]] cx cy
            if {($ax == $bx && $bx == $cx) || ($ay == $by && $by == $cy)} {
                continue
            }
        }
        set first [expr {[llength $numbers] ? [lindex $numbers end 1] + 1 : 1}]
        lappend numbers [list $first $i]
        lappend merged [lindex $points $i]
    }
    return [list $merged $numbers]
}

# The -path segments that merged segment i holds, as a message names them
proc rp::routeName {numbers i} {
    lassign [lindex $numbers $i] first last
    if {$first == $last} {
        return "segment $first"
    }
    return "segments $first to $last"
}

proc rp::routeNames {numbers i j} {
    set spans [lmap k [list $i $j] {
        lassign [lindex $numbers $k] first last
        expr {$first == $last ? $first : "$first to $last"}
    }]
    return "segments [join $spans { and }]"
}

# ---------------------------------------------------------------------------
# Plan
# ---------------------------------------------------------------------------
#
# Distances across the path, from its centre line: the net to h, the gap
# to h + g, the shield to o = h + g + s.  A capped end holds a square pad
# of half-width pad, a plane opening round it, and the shield and both
# planes out to zone.  An end on m2 is open: everything stops flush at
# the end point, so the net leaves the cell there.

proc rp::routeEnd {layer point h g s} {
    if {$layer eq "m2"} {
        return [dict create layer m2 point $point open 1 pad $h zone 0 \
            stack {} opening {}]
    }
    if {$layer eq "m1"} {
        set stack {m1 m2}
        set plane m1
        set metals {m1}
    } else {
        set stack [list m2 $layer]
        set plane m3
        set metals [expr {$layer eq "m4" ? {m3 m4} : {m3}}]
    }
    set pad [expr {max($h, [stackMin {*}$stack] / 2)}]
    foreach metal $metals {
        set pad [expr {max($pad, [snap [expr {sqrt([r $metal.area]) / 2.0}]])}]
    }

    # planes are taken as wide metal, so the opening keeps the wide spacing
    set space [r $plane.space.wide]
    set zone [expr {$pad + max($g + $s, $space + [r $plane.width])}]
    lassign $point x y
    set half [expr {$pad + $space}]
    set opening [list $plane [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]]
    return [dict create layer $layer point $point open 0 pad $pad zone $zone \
        stack $stack opening $opening]
}

proc rp::routeSquare {point half} {
    lassign $point x y
    return [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
}

# Segment i grown by d on every side, but not past an open end
proc rp::routeBand {plan i d} {
    set points [dict get $plan points]
    set last [expr {[llength $points] - 2}]
    lassign [lindex $points $i] ax ay
    lassign [lindex $points [expr {$i + 1}]] bx by
    lassign [dict get $plan ends] first final
    set dA [expr {$i == 0 && [dict get $first open] ? 0 : $d}]
    set dB [expr {$i == $last && [dict get $final open] ? 0 : $d}]
    if {$ay == $by} {
        if {$ax < $bx} {
            return [list [expr {$ax - $dA}] [expr {$ay - $d}] [expr {$bx + $dB}] [expr {$ay + $d}]]
        }
        return [list [expr {$bx - $dB}] [expr {$ay - $d}] [expr {$ax + $dA}] [expr {$ay + $d}]]
    }
    if {$ay < $by} {
        return [list [expr {$ax - $d}] [expr {$ay - $dA}] [expr {$ax + $d}] [expr {$by + $dB}]]
    }
    return [list [expr {$ax - $d}] [expr {$by - $dB}] [expr {$ax + $d}] [expr {$ay + $dA}]]
}

# Axis, centre line and extent along the axis of segment i
proc rp::routeAxis {points i} {
    lassign [lindex $points $i] ax ay
    lassign [lindex $points [expr {$i + 1}]] bx by
    if {$ay == $by} {
        return [list x $ay [expr {min($ax, $bx)}] [expr {max($ax, $bx)}]]
    }
    return [list y $ax [expr {min($ay, $by)}] [expr {max($ay, $by)}]]
}

# A box from offsets v0..v1 across the centre line and a..b along it
proc rp::routeRect {axis c v0 v1 a b} {
    if {$axis eq "x"} {
        return [list $a [expr {$c + $v0}] $b [expr {$c + $v1}]]
    }
    return [list [expr {$c + $v0}] $a [expr {$c + $v1}] $b]
}

proc rp::boxDistance {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    set dx [expr {max(0, max($ax0, $bx0) - min($ax1, $bx1))}]
    set dy [expr {max(0, max($ay0, $by0) - min($ay1, $by1))}]
    return [expr {max($dx, $dy)}]
}

proc rp::routeSegmentBox {points i} {
    lassign [lindex $points $i] ax ay
    lassign [lindex $points [expr {$i + 1}]] bx by
    return [list [expr {min($ax, $bx)}] [expr {min($ay, $by)}] \
        [expr {max($ax, $bx)}] [expr {max($ay, $by)}]]
}

# Spans minus the open interval a..b
proc rp::spanMinus {spans a b} {
    set out {}
    foreach span $spans {
        lassign $span s0 s1
        if {$b <= $s0 || $a >= $s1} {
            lappend out $span
            continue
        }
        if {$a > $s0} {
            lappend out [list $s0 $a]
        }
        if {$b < $s1} {
            lappend out [list $b $s1]
        }
    }
    return $out
}

proc rp::routePlan {who points numbers w s endLayers} {
    set h [expr {$w / 2}]
    set wide [r m2.wide]
    set g [expr {$w > $wide || $s > $wide ? [r m2.space.wide] : [r m2.space]}]
    set o [expr {$h + $g + $s}]
    set segments [expr {[llength $points] - 1}]
    set ends [list [routeEnd [lindex $endLayers 0] [lindex $points 0] $h $g $s] \
        [routeEnd [lindex $endLayers 1] [lindex $points end] $h $g $s]]
    set plan [dict create points $points h $h g $g s $s o $o ends $ends]

    # parts of the route that are not joined keep their shields and planes
    # apart by the widest spacing of the three layers
    set apart [expr {max([r m1.space.wide], [r m2.space.wide], [r m3.space.wide])}]
    set apartRule [ruleName m3.space.wide]
    for {set i 0} {$i < $segments} {incr i} {
        for {set j [expr {$i + 2}]} {$j < $segments} {incr j} {
            set d [boxDistance [routeSegmentBox $points $i] [routeSegmentBox $points $j]]
            set need [expr {2 * $o + $apart}]
            if {$d < $need} {
                error "$who: -path [routeNames $numbers $i $j] come within\
                    [fmt [expr {$d / 1000.0}]] um of each other, under the\
                    [fmt [expr {$need / 1000.0}]] um that keeps their shields apart ($apartRule)"
            }
        }
    }

    lassign $ends first last
    if {![dict get $first open] || ![dict get $last open]} {
        set p0 [dict get $first point]
        set p1 [dict get $last point]
        set d [boxDistance [concat $p0 $p0] [concat $p1 $p1]]
        set need [expr {[dict get $first zone] + [dict get $last zone] + $apart}]
        if {$d < $need} {
            error "$who: the ends of -path lie [fmt [expr {$d / 1000.0}]] um apart, under\
                the [fmt [expr {$need / 1000.0}]] um that keeps their via stacks'\
                shields apart ($apartRule)"
        }
    }

    foreach end $ends side {first last} {
        if {[dict get $end open]} {
            continue
        }
        set zone [dict get $end zone]
        set point [dict get $end point]

        # A square that reaches out of the bands, past o or with its gap
        # past the net's, leaves notches and slivers against the segment
        # after the bend, so that segment keeps clear of it as well.
        set skip [expr {[dict get $end pad] > $h || $zone > $o ? 1 : 2}]
        for {set j 0} {$j < $segments} {incr j} {
            if {($side eq "first" && $j < $skip) || ($side eq "last" && $j > $segments - 1 - $skip)} {
                continue
            }
            set d [boxDistance [concat $point $point] [routeSegmentBox $points $j]]
            set need [expr {$zone + $o + $apart}]
            if {$d < $need} {
                set name [routeName $numbers $j]
                set verb [expr {[string match segments* $name] ? "come" : "comes"}]
                error "$who: -path $name $verb within\
                    [fmt [expr {$d / 1000.0}]] um of the $side point, under the\
                    [fmt [expr {$need / 1000.0}]] um that keeps it clear of the\
                    [dict get $end layer] via stack's shield ($apartRule)"
            }
        }
    }

    # An open end stops flush at its point, but the shield and planes of the
    # segment before a bend reach o past it.  A shorter end segment would
    # leave that shield across the net's end and short the two.
    if {$segments > 1} {
        foreach end $ends side {first last} i [list 0 [expr {$segments - 1}]] {
            if {![dict get $end open]} {
                continue
            }
            set bend [lindex $points [expr {$side eq "first" ? 1 : $segments - 1}]]
            lassign [routeAxis $points $i] axis c lo hi
            if {$hi - $lo < $o} {
                error "$who: -path reaches its open $side end [routePoint [dict get $end point]]\
                    [fmt [expr {($hi - $lo) / 1000.0}]] um from the bend at [routePoint $bend],\
                    under the [fmt [expr {$o / 1000.0}]] um that keeps the shield past the bend\
                    clear of the net's end (-width [fmt [expr {$w / 1000.0}]] um, -shield\
                    [fmt [expr {$s / 1000.0}]] um)"
            }
        }
    }

    # Straight runs for the stitching vias and the substrate tap.  Each
    # keeps clear of every bend and end by its square's half-width plus
    # enough that via areas of two runs meeting at a bend stay apart.
    set clear 0
    foreach lower {m1 m2} {
        lassign [viaInfo $lower] above cut size margin
        set clear [expr {max($clear, [viaAreaSpace $lower] - $margin)}]
    }
    set least [tapWidth]
    set runs {}
    set longest 0
    for {set i 0} {$i < $segments} {incr i} {
        lassign [routeAxis $points $i] axis c lo hi
        set spans [list [list $lo $hi]]
        for {set j 0} {$j <= $segments} {incr j} {
            set radius [expr {$o + $clear}]
            if {$j == 0 && ![dict get $first open]} {
                set radius [expr {[dict get $first zone] + $clear}]
            } elseif {$j == $segments && ![dict get $last open]} {
                set radius [expr {[dict get $last zone] + $clear}]
            }
            lassign [lindex $points $j] px py
            set across [expr {$axis eq "x" ? $py : $px}]
            set along [expr {$axis eq "x" ? $px : $py}]
            if {abs($across - $c) >= $radius + $o} {
                continue
            }
            set spans [spanMinus $spans [expr {$along - $radius}] [expr {$along + $radius}]]
        }
        foreach span $spans {
            lassign $span a b
            set longest [expr {max($longest, $b - $a)}]
            if {$b - $a >= $least} {
                lappend runs [list $i $a $b]
            }
        }
    }
    if {![llength $runs]} {
        error "$who: -path leaves no straight run of [fmt [expr {$least / 1000.0}]] um\
            clear of its bends and ends for the substrate tap and the stitching vias\
            (the longest is [fmt [expr {$longest / 1000.0}]] um)"
    }
    dict set plan runs $runs
    return $plan
}

# ---------------------------------------------------------------------------
# rp::shield_route
# ---------------------------------------------------------------------------

proc rp::shield_route {cell args} {
    set who rp::shield_route
    set shieldMin [expr {[stackMin m1 m3] / 1000.0}]
    set shieldRule "[ruleName via2.size], [ruleName m2.via2.encl1]"
    set spec [list \
        {path   any {}} \
        [list width  um 0.5 [list [expr {[r m2.width] / 1000.0}] 20 [ruleName m2.width]]] \
        [list shield um 0.5 [list $shieldMin 20 $shieldRule]] \
        {ends   any {m1 m3}} \
        {net    net NET} \
        {vss    net VSS}]
    set o [options $who $spec $args]

    set w [nm [dict get $o width]]
    if {$w % (2 * [r grid])} {
        error "$who: -width [dict get $o width] um is not a multiple of\
            [fmt [expr {2 * [r grid] / 1000.0}]] um, so the net cannot be centred\
            on the path on the kit's [r grid] nm grid"
    }
    set s [nm [dict get $o shield]]
    set endLayers [dict get $o ends]
    if {[catch {llength $endLayers} count] || $count != 2} {
        error "$who: -ends '$endLayers' must name two layers, one for each end of the path"
    }
    foreach layer $endLayers {
        if {$layer ni {m1 m2 m3 m4}} {
            error "$who: -ends layer '$layer' is not one of: m1, m2, m3, m4"
        }
    }
    set net [dict get $o net]
    set vss [dict get $o vss]
    if {$net eq $vss} {
        error "$who: -net and -vss are both '$net'; the net and its shield must differ"
    }
    lassign [routeMerge [routePoints $who [dict get $o path]]] points numbers
    set plan [routePlan $who $points $numbers $w $s $endLayers]
    set h [dict get $plan h]
    set g [dict get $plan g]
    set outer [dict get $plan o]

    generate $who $cell {
        routeDraw $plan

        # ports
        set segmentCount [expr {[llength $points] - 1}]
        foreach end [dict get $plan ends] i [list 0 [expr {$segmentCount - 1}]] {
            if {[dict get $end open]} {
                port $net m2 {*}[routeBand $plan $i $h]
            } else {
                port $net [dict get $end layer] {*}[routeSquare [dict get $end point] [dict get $end pad]]
            }
        }
        lassign [lindex [dict get $plan runs] 0] i a b
        lassign [routeAxis $points $i] axis c
        set inner [expr {$h + $g}]
        foreach layer {m1 m3} {
            port $vss $layer {*}[routeRect $axis $c -$outer -$inner $a $b]
        }

        set segments {}
        for {set i 0} {$i < $segmentCount} {incr i} {
            lappend segments [list m2 {*}[lindex $points $i] {*}[lindex $points [expr {$i + 1}]]]
        }
        set openings {}
        foreach end [dict get $plan ends] {
            if {![dict get $end open]} {
                lappend openings [dict get $end opening]
            }
        }
        route [dict create net $net width $w gap $g shield $s segments $segments \
            ends $endLayers openings $openings]
        dict create ports [ports $cell] bbox [bbox] devices {} segments $segments gap $g
    }
}

proc rp::routeDraw {plan} {
    dict with plan {}
    set segmentCount [expr {[llength $points] - 1}]

    # planes below and above
    foreach layer {m1 m3} {
        for {set i 0} {$i < $segmentCount} {incr i} {
            paint $layer {*}[routeBand $plan $i $o]
        }
        foreach end $ends {
            if {![dict get $end open]} {
                paint $layer {*}[routeSquare [dict get $end point] [dict get $end zone]]
            }
        }
        foreach end $ends {
            set opening [dict get $end opening]
            if {[lindex $opening 0] eq $layer} {
                erase {*}$opening
            }
        }
    }

    # side shields, then the net between them
    for {set i 0} {$i < $segmentCount} {incr i} {
        paint m2 {*}[routeBand $plan $i $o]
    }
    foreach end $ends {
        if {![dict get $end open]} {
            paint m2 {*}[routeSquare [dict get $end point] [dict get $end zone]]
        }
    }
    for {set i 0} {$i < $segmentCount} {incr i} {
        erase m2 {*}[routeBand $plan $i [expr {$h + $g}]]
    }
    foreach end $ends {
        if {![dict get $end open]} {
            erase m2 {*}[routeSquare [dict get $end point] [expr {[dict get $end pad] + $g}]]
        }
    }
    for {set i 0} {$i < $segmentCount} {incr i} {
        paint m2 {*}[routeBand $plan $i $h]
    }

    # end stacks
    foreach end $ends {
        if {![dict get $end open]} {
            stack {*}[dict get $end stack] {*}[routeSquare [dict get $end point] [dict get $end pad]]
        }
    }

    # stitching vias along both shields
    set inner [expr {$h + $g}]
    foreach run $runs {
        lassign $run i a b
        lassign [routeAxis $points $i] axis c
        foreach lower {m1 m2} {
            lassign [viaInfo $lower] above cut size margin
            set v0 [expr {$inner + $margin}]
            set v1 [expr {$o - $margin}]
            paint $cut {*}[routeRect $axis $c $v0 $v1 $a $b]
            paint $cut {*}[routeRect $axis $c -$v1 -$v0 $a $b]
        }
    }

    # substrate tap under the centre line
    set half [expr {[tapWidth] / 2}]
    set inset [r tap.licon.encl1]
    foreach run $runs {
        lassign $run i a b
        lassign [routeAxis $points $i] axis c
        set box [routeRect $axis $c -$half $half $a $b]
        paint psubdiff {*}$box
        paint li {*}$box
        set box [routeRect $axis $c [expr {$inset - $half}] [expr {$half - $inset}] \
            [expr {$a + $inset}] [expr {$b - $inset}]]
        paint psc {*}$box
        paint mcon {*}$box
    }
}
