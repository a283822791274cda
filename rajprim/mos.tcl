# ---------------------------------------------------------------------------
# mos.tcl: the one proc that draws MOS transistors
# ---------------------------------------------------------------------------

namespace eval rp {
    # type: Magic gate layer, diffusion, diffusion contact, model, oxide,
    # min L rule, max L rule (empty: the generators' own limit)
    variable mosTypes {
        nfet_01v8     {nfet    ndiff   ndiffc   sky130_fd_pr__nfet_01v8     lv poly.width    {}}
        nfet_01v8_lvt {nfetlvt ndiff   ndiffc   sky130_fd_pr__nfet_01v8_lvt lv poly.width    {}}
        pfet_01v8     {pfet    pdiff   pdiffc   sky130_fd_pr__pfet_01v8     lv poly.width    {}}
        pfet_01v8_lvt {pfetlvt pdiff   pdiffc   sky130_fd_pr__pfet_01v8_lvt lv pfetlvt.l.min {}}
        nfet_03v3_nvt {nnfet   mvndiff mvndiffc sky130_fd_pr__nfet_03v3_nvt mv mvfet.l.min   nvt.l.max}
    }

    # oxide: p tap, p tap contact, n tap, n tap contact
    variable oxides {
        lv {psubdiff   psc   nsubdiff   nsc}
        mv {mvpsubdiff mvpsc mvnsubdiff mvnsc}
    }
}

proc rp::mosType {type} {
    variable mosTypes
    if {![dict exists $mosTypes $type]} {
        error "rp::mos: -type '$type' is not one of: [join [dict keys $mosTypes] {, }]"
    }
    return [dict get $mosTypes $type]
}

proc rp::mosOxide {type} {
    return [lindex [mosType $type] 4]
}

# A rule's value for a device type.  Where tech.tcl holds a value under
# the type's oxide as prefix (mv.diff.tap.space), that value replaces the
# common one.
proc rp::mosRule {type name} {
    variable rule
    set own [mosOxide $type].$name
    if {[info exists rule($own)]} {
        return $rule($own)
    }
    return [r $name]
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
    set x  [nm [dict get $o x]]
    set y  [nm [dict get $o y]]

    set inner [expr {2 * [r licon.gate.space] + [r licon.size]}]
    set end [endWidth]

    # nets of the contact columns and keys of the gates, left to right
    set nets {}
    set kinds {}
    set gates {}
    if {[dict get $o dummies]} {
        lappend nets [dict get $o dummy]
        lappend kinds dummy
        lappend gates dummy
    }
    foreach column [dict get $o columns] {
        lassign $column kind net
        lappend nets $net
        lappend kinds $kind
    }
    foreach key [dict get $o pattern] {
        lappend gates [list active $key]
    }
    if {[dict get $o dummies]} {
        lappend gates dummy
        lappend nets [dict get $o dummy]
        lappend kinds dummy
    }

    # x of every column; a rung column ends one diffusion and starts the
    # next on the far side of a body tap
    set cuts [expr {[dict exists $o rungs] ? [dict get $o rungs] : {}}]
    set rungGap [expr {2 * [tapClear [dict get $o type]] + [tapWidth]}]
    set columns {}
    set gateBoxes {}
    set diffs {}
    set rungs {}
    set cursor $x
    set start $x
    set last [expr {[llength $nets] - 1}]
    for {set i 0} {$i <= $last} {incr i} {
        set net [lindex $nets $i]
        set kind [lindex $kinds $i]
        if {$i in $cuts} {
            set c0 [expr {$cursor + [r licon.gate.space]}]
            lappend columns [list $net $kind $c0 [expr {$c0 + [r licon.size]}]]
            set edge [expr {$cursor + $end}]
            lappend diffs [list $start $y $edge [expr {$y + $w}]]
            set rx0 [expr {$edge + [tapClear [dict get $o type]]}]
            lappend rungs [list $rx0 $y [expr {$rx0 + [tapWidth]}] [expr {$y + $w}]]
            set start [expr {$edge + $rungGap}]
            set cursor $start
        }
        set width [expr {($i == 0 || $i == $last || $i in $cuts) ? $end : $inner}]
        if {$i == 0 || $i in $cuts} {
            set c0 [expr {$cursor + $end - [r licon.gate.space] - [r licon.size]}]
        } else {
            set c0 [expr {$cursor + [r licon.gate.space]}]
        }
        lappend columns [list $net $kind $c0 [expr {$c0 + [r licon.size]}]]
        set cursor [expr {$cursor + $width}]
        if {$i < $last} {
            set gate [lindex $gates $i]
            lappend gateBoxes [list [lindex $gate 0] $cursor [expr {$cursor + $l}] [lindex $gate 1]]
            set cursor [expr {$cursor + $l}]
        }
    }
    lappend diffs [list $start $y $cursor [expr {$y + $w}]]
    dict set plan diff [list $x $y $cursor [expr {$y + $w}]]
    dict set plan diffs $diffs
    dict set plan rungs $rungs
    dict set plan columns $columns
    dict set plan gates $gateBoxes
    dict set plan w $w
    dict set plan l $l
    return $plan
}

# ---------------------------------------------------------------------------
# Fingers of several devices in one row
# ---------------------------------------------------------------------------
#
# Neighbouring fingers share a contact column, so the fingers on either
# side of a drain column must belong to one device.  Columns alternate S
# and drain; the row starts on S where the pattern allows, else on a
# drain.  Returns {kind net} for every column.

proc rp::mosColumns {who pattern drains s} {
    set nf [llength $pattern]
    foreach start {s d} {
        set columns {}
        set clash ""
        for {set i 0} {$i <= $nf} {incr i} {
            set kind [expr {($i % 2 == 0) == ($start eq "s") ? "s" : "d"}]
            if {$kind eq "s"} {
                lappend columns [list s $s]
                continue
            }
            set keys {}
            if {$i > 0} {
                lappend keys [lindex $pattern [expr {$i - 1}]]
            }
            if {$i < $nf} {
                lappend keys [lindex $pattern $i]
            }
            set nets [lsort -unique [lmap key $keys {dict get $drains $key}]]
            if {[llength $nets] > 1} {
                set clash "fingers $i and [expr {$i + 1}] share a drain column but\
                    drain into [join $nets { and }]"
                break
            }
            lappend columns [list d [lindex $nets 0]]
        }
        if {$clash eq ""} {
            return $columns
        }
        if {$start eq "s"} {
            set first $clash
        }
    }
    error "$who: -pattern '$pattern' cannot share diffusion: $first"
}

# Side of each gate net: one net takes -gate, two take bottom and top in
# the order the pattern meets them, unless -sides says otherwise.
proc rp::mosSides {who o} {
    set nets {}
    foreach key [dict get $o pattern] {
        set net [dict get $o gates $key]
        if {$net ni $nets} {
            lappend nets $net
        }
    }
    set given [dict get $o sides]
    if {[llength $given] % 2} {
        error "$who: -sides '$given' is not a list of gate net and side"
    }
    dict for {net side} $given {
        if {$net ni $nets} {
            error "$who: -sides names $net, which gates no finger"
        }
        if {$side ni {bottom top both}} {
            error "$who: -sides $net '$side' is not one of: bottom, top, both"
        }
    }
    if {[llength $nets] > 2} {
        error "$who: a row holds at most two gate nets, one on each side, got [join $nets {, }]"
    }
    set sides [dict create]
    if {[llength $nets] == 1} {
        dict set sides [lindex $nets 0] [dict get $o gate]
    } else {
        dict set sides [lindex $nets 0] bottom
        dict set sides [lindex $nets 1] top
    }
    set sides [dict merge $sides $given]
    if {[llength $nets] == 2} {
        set taken {}
        dict for {net side} $sides {
            foreach part [expr {$side eq "both" ? {bottom top} : $side}] {
                if {$part in $taken} {
                    error "$who: gate nets [join $nets { and }] both need the $part side"
                }
                lappend taken $part
            }
        }
    }
    return $sides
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
        [list span    enum own       {own row}] \
        [list bargap  um   0         {0 10 {}}] \
        [list x       um   0         {}] \
        [list y       um   0         {}] \
        [list d       net  D] \
        [list g       net  G] \
        [list s       net  S] \
        [list b       net  B] \
        [list dummy   net  B] \
        [list pattern any  {}] \
        [list drains  any  {}] \
        [list gates   any  {}] \
        [list sides   any  {}] \
        [list buses   any  {}] \
        [list rungs   any  {}]]
}

# Checks the options of rp::mos; callers use it to validate before they
# start a cell.  Adds the row's columns, gate sides and bus order.
proc rp::mosCheck {who argv} {
    set o [options $who [mosSpec] $argv]
    lassign [mosType [dict get $o type]] gate diff contact model oxide lminRule lmaxRule
    set lmin [r $lminRule]
    if {[nm [dict get $o l]] < $lmin} {
        error "$who: -l [dict get $o l] um is below the kit's minimum of\
            [expr {$lmin / 1000.0}] um for [dict get $o type] ([ruleName $lminRule])"
    }
    if {$lmaxRule ne "" && [nm [dict get $o l]] > [r $lmaxRule]} {
        error "$who: -l [dict get $o l] um is above the kit's limit of\
            [expr {[r $lmaxRule] / 1000.0}] um for [dict get $o type] ([ruleName $lmaxRule])"
    }

    # one device unless a pattern of fingers is given
    set pattern [dict get $o pattern]
    if {![llength $pattern]} {
        dict set o pattern [lrepeat [dict get $o nf] main]
        dict set o drains [dict create main [dict get $o d]]
        dict set o gates [dict create main [dict get $o g]]
    } else {
        if {[llength $pattern] != [dict get $o nf]} {
            error "$who: -nf [dict get $o nf] does not match the [llength $pattern]\
                fingers of -pattern '$pattern'"
        }
        foreach name {drains gates} {
            set map [dict get $o $name]
            if {[llength $map] % 2} {
                error "$who: -$name '$map' is not a list of key and net"
            }
            dict for {key net} $map {
                checkOption $who "$name $key" net {} $net
            }
            foreach key $pattern {
                if {![dict exists $map $key]} {
                    error "$who: -$name names no net for '$key' of -pattern"
                }
            }
        }
    }
    set asked [nm [dict get $o bargap]]
    set least [barGap [llength [lsort -unique [lmap key [dict get $o pattern] {dict get $o gates $key}]]]]
    if {$asked > 0 && $asked < $least} {
        error "$who: -bargap [dict get $o bargap] um is below the least gate bar gap of\
            [fmt [expr {$least / 1000.0}]] um"
    }
    dict set o columns [mosColumns $who [dict get $o pattern] [dict get $o drains] [dict get $o s]]
    set gateCount [expr {[llength [dict get $o pattern]] + ([dict get $o dummies] ? 2 : 0)}]
    set previous 0
    foreach cut [dict get $o rungs] {
        if {![string is integer -strict $cut] || $cut <= $previous || $cut >= $gateCount} {
            error "$who: -rungs '[dict get $o rungs]' must be rising column numbers\
                from 1 to [expr {$gateCount - 1}]"
        }
        set previous $cut
    }
    dict set o sidemap [mosSides $who $o]

    # met2 buses, bottom to top
    set nets {}
    foreach column [dict get $o columns] {
        set net [lindex $column 1]
        if {$net ni $nets} {
            lappend nets $net
        }
    }
    set order [dict get $o buses]
    if {![llength $order]} {
        set order [concat [dict get $o s] [lsearch -all -inline -not -exact $nets [dict get $o s]]]
    } elseif {[lsort $order] ne [lsort $nets]} {
        error "$who: -buses '$order' must name each of [join [lsort $nets] {, }] once"
    }
    dict set o buslist $order
    if {[dict get $o straps] eq "m2"} {
        set count [llength $order]
        set need [busRoom $count]
        if {[nm [dict get $o w]] < $need} {
            if {$count == 2} {
                error "$who: -w [dict get $o w] um is below [expr {$need / 1000.0}] um,\
                    the least that holds an S and a D bus on met2 (-straps m2)"
            }
            error "$who: -w [dict get $o w] um is below [expr {$need / 1000.0}] um,\
                the least that holds $count buses on met2 (-straps m2)"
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

# Least finger width that holds a number of buses on met2
proc rp::busRoom {{count 2}} {
    return [expr {$count * [strapBus] + ($count - 1) * [r m2.space]}]
}

# Height of each met2 bus over a finger of width w.  A bus stays at
# m2.wide until sharing at the wide spacing gives more, because a wider
# bus needs m2.space.wide to its neighbour.
proc rp::busHeight {w {count 2}} {
    set gaps [expr {$count - 1}]
    set narrow [expr {min([r m2.wide], ($w - $gaps * [r m2.space]) / $count)}]
    set wide [expr {($w - $gaps * [r m2.space.wide]) / $count}]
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

# Gap from the diffusion to a gate bar.  A finger whose poly stops short
# of a bar of another net needs its end cap and the poly space before it.
proc rp::barGap {{nets 1}} {
    set gap [gateGap]
    if {$nets > 1} {
        set gap [snap [expr {max($gap, [r poly.endcap] + [r poly.space])}]]
    }
    return $gap
}

proc rp::barHeight {} {
    return [expr {[r licon.size] + 2 * [r poly.licon.encl1]}]
}

# Gap to the gate bars, the sides that carry one, and the side of the
# dummies' pads: the free side, else the bottom.
proc rp::barSides {o} {
    set sideMap [dict get $o sidemap]
    set gap [barGap [dict size $sideMap]]
    if {[nm [dict get $o bargap]] > 0} {
        set gap [nm [dict get $o bargap]]
    }
    set used {}
    dict for {net side} $sideMap {
        lappend used {*}[expr {$side eq "both" ? {bottom top} : $side}]
    }
    set padSide [expr {"bottom" ni $used ? "bottom" : ("top" ni $used ? "top" : "bottom")}]
    return [list $gap $used $padSide]
}

# Width of an end column, from the last gate to the diffusion's edge
proc rp::endWidth {} {
    return [expr {max([r diff.ext.gate], \
        [r licon.gate.space] + [r licon.size] + [r diff.licon.encl])}]
}

# How far a met1 strip reaches past its contact column: as wide as a via1
# area, so a via to a bus sits flush in the strip with met1 beyond it
# above and below.
proc rp::stripPast {} {
    lassign [viaInfo m1] above cut viaSize margin
    return [snap [expr {max([r m1.mcon.encl], ($viaSize - [r licon.size]) / 2.0)}]]
}

proc rp::mos {args} {
    set o [mosCheck rp::mos $args]
    current
    lassign [mosType [dict get $o type]] gateLayer diffLayer contactLayer model
    set plan [mosPlan $o]
    lassign [dict get $plan diff] dx0 dy0 dx1 dy1
    set w [dict get $plan w]
    set l [dict get $plan l]
    set sideMap [dict get $o sidemap]
    set gateNets [dict keys $sideMap]

    # diffusion and contacts
    foreach box [dict get $plan diffs] {
        paint $diffLayer {*}$box
    }
    set cy0 [expr {$dy0 + [r diff.licon.encl1]}]
    set cy1 [expr {$dy1 - [r diff.licon.encl1]}]
    set liPast [expr {[r li.licon.encl1] - [r diff.licon.encl1]}]
    set stripPast [stripPast]
    set strips {}
    foreach column [dict get $plan columns] {
        lassign $column net kind c0 c1
        paint $contactLayer $c0 $cy0 $c1 $cy1
        paint li $c0 [expr {$dy0 - $liPast}] $c1 [expr {$dy1 + $liPast}]
        paint mcon $c0 $cy0 $c1 $cy1
        set m0 [expr {$c0 - $stripPast}]
        set m1 [expr {$c1 + $stripPast}]
        paint m1 $m0 $dy0 $m1 $dy1
        lappend strips [list $net $kind $m0 $dy0 $m1 $dy1]
    }

    # body tap rungs; the body ring's generator runs their li out to the ring
    set rungs [dict get $plan rungs]
    lassign [tapLayers [dict get $o type]] tapLayer tapContact
    foreach rung $rungs {
        lassign $rung rx0 ry0 rx1 ry1
        set inset [r tap.licon.encl1]
        paint $tapLayer {*}$rung
        paint li {*}$rung
        paint m1 {*}$rung
        paint $tapContact [expr {$rx0 + $inset}] [expr {$ry0 + $inset}] \
            [expr {$rx1 - $inset}] [expr {$ry1 - $inset}]
        paint mcon [expr {$rx0 + $inset}] [expr {$ry0 + $inset}] \
            [expr {$rx1 - $inset}] [expr {$ry1 - $inset}]
    }

    # A finger whose poly stops short of a bar of another net needs its
    # end cap and the poly space before that bar.
    lassign [barSides $o] gap used padSide
    set barH [barHeight]
    set barY [dict create \
        bottom [list [expr {$dy0 - $gap - $barH}] [expr {$dy0 - $gap}]] \
        top    [list [expr {$dy1 + $gap}] [expr {$dy1 + $gap + $barH}]]]

    # gate fingers: each reaches the bars of its own net
    set fingers {}
    set dummyGates {}
    set reachOf [dict create]
    foreach g [dict get $plan gates] {
        lassign $g kind gx0 gx1 key
        set py0 [expr {$dy0 - [r poly.endcap]}]
        set py1 [expr {$dy1 + [r poly.endcap]}]
        if {$kind eq "active"} {
            set side [dict get $sideMap [dict get $o gates $key]]
            set reach [expr {$side eq "both" ? {bottom top} : $side}]
            lappend fingers [list $key $gx0 $dy0 $gx1 $dy1]
        } else {
            set reach [list $padSide]
            lappend dummyGates [list $gx0 $dy0 $gx1 $dy1]
        }
        if {"bottom" in $reach} {
            set py0 [lindex [dict get $barY bottom] 0]
        }
        if {"top" in $reach} {
            set py1 [lindex [dict get $barY top] 1]
        }
        paint poly $gx0 $py0 $gx1 $py1
        paint $gateLayer $gx0 $dy0 $gx1 $dy1
    }

    # A bar on each side of each gate net.  Where a row has two gate nets,
    # each bar spans every finger, so both nets see the same bar.
    set barMin [expr {[r licon.size] + 2 * [r poly.licon.encl]}]
    set gateBars {}
    set barsOf [dict create]
    set polyX {}
    foreach side {bottom top} {
        foreach net $gateNets {
            set netSide [dict get $sideMap $net]
            if {$netSide ne $side && $netSide ne "both"} {
                continue
            }
            # fingers of each diffusion; a rung's li crosses under the bar
            # between two of them, so the bar's li and contacts stop there
            set pieces [dict create]
            foreach finger $fingers {
                if {[llength $gateNets] > 1 || [dict get $o gates [lindex $finger 0]] eq $net} {
                    set piece [llength [lmap rung $rungs {
                        expr {[lindex $rung 2] < [lindex $finger 1] ? 1 : [continue]}
                    }]]
                    dict lappend pieces $piece [lindex $finger 1] [lindex $finger 3]
                }
            }
            lassign [dict get $barY $side] by0 by1
            set py0 [expr {$by0 + [r poly.licon.encl1]}]
            set py1 [expr {$by1 - [r poly.licon.encl1]}]
            set spans {}
            foreach xs [dict values $pieces] {
                set ax0 [tcl::mathfunc::min {*}$xs]
                set ax1 [tcl::mathfunc::max {*}$xs]
                if {$ax1 - $ax0 < $barMin} {
                    set grow [snap [expr {($barMin - ($ax1 - $ax0)) / 2.0}]]
                    set ax0 [expr {$ax0 - $grow}]
                    set ax1 [expr {$ax1 + $grow}]
                }
                paint li $ax0 $by0 $ax1 $by1
                set px0 [expr {$ax0 + [r poly.licon.encl]}]
                set px1 [expr {$ax1 - [r poly.licon.encl]}]
                paint pc $px0 $py0 $px1 $py1
                paint mcon $px0 $py0 $px1 $py1
                lappend spans $ax0 $ax1
            }
            set ax0 [tcl::mathfunc::min {*}$spans]
            set ax1 [tcl::mathfunc::max {*}$spans]
            paint poly $ax0 $by0 $ax1 $by1
            set px0 [expr {$ax0 + [r poly.licon.encl]}]
            set px1 [expr {$ax1 - [r poly.licon.encl]}]
            set bar [list [expr {$px0 - [r m1.mcon.encl1]}] [expr {$py0 - [r m1.mcon.encl]}] \
                          [expr {$px1 + [r m1.mcon.encl1]}] [expr {$py1 + [r m1.mcon.encl]}]]
            # Over a single short gate the bar falls under met1's least area, and
            # nothing joins it when the gate has one side, so it is widened.
            set bar [widen $bar [r m1.area]]
            paint m1 {*}$bar
            lappend gateBars $bar
            dict lappend barsOf $net $bar
            lappend polyX $ax0 $ax1
        }
    }

    # dummy gates: a poly pad that reaches outwards over the end contact,
    # tied by li to that contact, so gate and outer diffusion are one net.
    # The pad's contact sits over the end column, as far from the gate
    # bar's contact as the pad allows, to keep the nitride cuts apart.
    set pads {}
    if {[dict get $o dummies]} {
        lassign [dict get $barY $padSide] by0 by1
        set encl [r poly.licon.encl]
        set columns [dict get $plan columns]
        foreach g [list [lindex [dict get $plan gates] 0] [lindex [dict get $plan gates] end]] \
                column [list [lindex $columns 0] [lindex $columns end]] \
                outward {-1 1} {
            lassign $g kind gx0 gx1
            lassign $column net which c0 c1
            if {$outward > 0} {
                set qx0 $gx0
                set qx1 [expr {$c1 + $encl}]
            } else {
                set qx0 [expr {$c0 - $encl}]
                set qx1 $gx1
            }
            paint poly $qx0 $by0 $qx1 $by1
            paint pc $c0 [expr {$by0 + [r poly.licon.encl1]}] $c1 [expr {$by1 - [r poly.licon.encl1]}]
            paint li $qx0 $by0 $qx1 $by1
            if {$padSide eq "bottom"} {
                paint li $c0 $by0 $c1 $dy0
            } else {
                paint li $c0 $dy1 $c1 $by1
            }
            lappend pads [list $qx0 $by0 $qx1 $by1]
        }
    }

    # met2 buses, bottom to top in the order asked
    set buses {}
    if {[dict get $o straps] eq "m2"} {
        set order [dict get $o buslist]
        set count [llength $order]
        set height [busHeight $w $count]
        set space [expr {$count == 1 ? 0 : ($w - $count * $height) / ($count - 1) / [r grid] * [r grid]}]
        lassign [viaInfo m1] above cut size margin
        set xs [lmap strip $strips {lindex $strip 2}]
        set rowX0 [tcl::mathfunc::min {*}$xs]
        set rowX1 [tcl::mathfunc::max {*}[lmap strip $strips {lindex $strip 4}]]
        foreach net $order index [lsearch -all $order *] {
            set by0 [expr {$index == $count - 1 && $count > 1 ? $dy1 - $height : $dy0 + $index * ($height + $space)}]
            set by1 [expr {$by0 + $height}]
            set mine [lmap strip $strips {
                expr {[lindex $strip 0] eq $net && [lindex $strip 1] ne "dummy" ? $strip : [continue]}
            }]
            set bx0 {}
            set bx1 {}
            foreach strip $mine {
                lassign $strip name kind sx0 sy0 sx1 sy1
                paint via1 $sx0 [expr {$by0 + $margin}] $sx1 [expr {$by1 - $margin}]
                lappend bx0 $sx0
                lappend bx1 $sx1
            }
            if {[dict get $o span] eq "row"} {
                set bus [list $rowX0 $by0 $rowX1 $by1]
            } else {
                set bus [list [tcl::mathfunc::min {*}$bx0] $by0 [tcl::mathfunc::max {*}$bx1] $by1]
            }
            paint m2 {*}$bus
            dict set buses $net $bus
        }
    }

    # devices as the netlist writes them, one for each key of the pattern
    set wUm [expr {$w / 1000.0}]
    set lUm [expr {$l / 1000.0}]
    set b [dict get $o b]
    set prefix [expr {[mosPolarity [dict get $o type]] eq "n" ? "MN" : "MP"}]
    set keys [lmap key [dict keys [dict get $o drains]] {
        expr {$key in [dict get $o pattern] ? $key : [continue]}
    }]
    foreach key $keys {
        set count [llength [lsearch -all -exact [dict get $o pattern] $key]]
        device $prefix $model [list [dict get $o drains $key] [dict get $o gates $key] \
            [dict get $o s] $b] [list L [fmt $lUm] W [fmt [expr {$wUm * $count}]] nf $count]
    }
    if {[dict get $o dummies]} {
        set columns [dict get $plan columns]
        foreach inner [list [lindex $columns 1 0] [lindex $columns end-1 0]] {
            device ${prefix}D $model [list $inner [dict get $o dummy] \
                [dict get $o dummy] $b] [list L [fmt $lUm] W [fmt $wUm] nf 1]
        }
    }

    # extent of everything drawn
    set xs [list $dx0 $dx1 {*}$polyX]
    set ys [list $dy0 $dy1]
    foreach s $strips {
        lappend xs [lindex $s 2] [lindex $s 4]
    }
    foreach bar $gateBars {
        lappend xs [lindex $bar 0] [lindex $bar 2]
        lappend ys [lindex $bar 1] [lindex $bar 3]
    }
    foreach side [concat $used [expr {[dict get $o dummies] ? $padSide : ""}]] {
        lappend ys {*}[dict get $barY $side]
    }
    foreach pad $pads {
        lappend xs [lindex $pad 0] [lindex $pad 2]
    }
    set extent [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                     [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
    return [dict create diff [dict get $plan diff] diffs [dict get $plan diffs] \
        rungs $rungs extent $extent strips $strips \
        gatebars $gateBars bars $barsOf buses $buses model $model fingers $fingers \
        dummygates $dummyGates pads $pads]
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

# ---------------------------------------------------------------------------
# Body tap rungs
# ---------------------------------------------------------------------------

# Clearance from a row's extent to its body tap: the diffusion space, the
# metal and li past the diffusion, and the poly end cap before the tap.
proc rp::tapClear {type} {
    set liPast [expr {[r li.licon.encl1] - [r diff.licon.encl1]}]
    return [snap [expr {max([mosRule $type diff.tap.space], [r m1.space], \
        [r li.space] + $liPast, [r poly.endcap] + [r poly.tap.space])}]]
}

# Body tap layer and its contact for a device type
proc rp::tapLayers {type} {
    variable oxides
    lassign [dict get $oxides [mosOxide $type]] ptap pcontact ntap ncontact
    if {[mosPolarity $type] eq "n"} {
        return [list $ptap $pcontact]
    }
    return [list $ntap $ncontact]
}

proc rp::reachRule {type} {
    return [expr {[mosPolarity $type] eq "n" ? "ptap.ndiff.reach" : "ntap.pdiff.reach"}]
}

# Columns at which a row breaks for body tap rungs, none where the ring
# reaches the whole diffusion.  The cuts mirror about the row's centre, so
# a common-centroid row stays symmetric, and fall on the columns of the
# nets in prefer where one fits.  outer is what the generator draws beyond
# the row's own extent before its ring: at both ends, then optionally
# below and above it (one value for both).
proc rp::rungPlan {who o {outer 0} {prefer {}}} {
    dict set o rungs {}
    set plan [mosPlan $o]
    set type [dict get $o type]
    set clear [tapClear $type]
    set half [expr {[tapWidth] / 2}]
    set reach [r [reachRule $type]]
    lassign [dict get $plan diff] dx0 dy0 dx1 dy1
    set columns [dict get $plan columns]
    set gates [dict get $plan gates]
    set count [llength $gates]

    # the row's extent as rp::mos draws it
    lassign [barSides $o] gap used padSide
    if {[dict get $o dummies]} {
        lappend used $padSide
    }
    set margin [expr {$gap + [barHeight]}]
    set stripPast [stripPast]
    lassign [concat $outer 0 0] outerX outerBottom outerTop
    if {[llength $outer] == 2} {
        set outerTop $outerBottom
    }
    set ex0 [expr {min($dx0, [lindex $columns 0 2] - $stripPast) - $outerX}]
    set ex1 [expr {max($dx1, [lindex $columns end 3] + $stripPast) + $outerX}]
    set ey0 [expr {("bottom" in $used ? $dy0 - $margin : $dy0) - $outerBottom}]
    set ey1 [expr {("top" in $used ? $dy1 + $margin : $dy1) + $outerTop}]
    set inner [list [expr {$ex0 - $clear}] [expr {$ey0 - $clear}] \
        [expr {$ex1 + $clear}] [expr {$ey1 + $clear}]]
    if {[tapDistance [dict get $plan diff] $inner] <= $reach} {
        return {}
    }

    set farLeft [expr {$dx0 - $ex0 + $clear + $half}]
    set near [expr {$clear + $half}]

    # The fewest rungs that reach, then the same number spread as evenly as
    # the columns allow: the least reach that still needs no more of them.
    set cuts [rungCuts $plan $prefer $farLeft $near $reach]
    if {$cuts eq ""} {
        error "$who: no body tap rung can bring a finger of\
            [fmt [expr {[dict get $plan l] / 1000.0}]] um within the kit's\
            [fmt [expr {$reach / 1000.0}]] um of a tap ([ruleName [reachRule $type]])"
    }
    set low 0
    set high $reach
    while {$high - $low > [r grid]} {
        set try [expr {($low + $high) / 2}]
        set tighter [rungCuts $plan $prefer $farLeft $near $try]
        if {$tighter ne "" && [llength $tighter] <= [llength $cuts]} {
            set high $try
        } else {
            set low $try
        }
    }
    return [rungCuts $plan $prefer $farLeft $near $high]
}

# Greedy rung columns of the left half of a row, mirrored to the right;
# empty where a single finger is beyond reach.  A diffusion from gate i to
# gate j - 1 is judged across its middle, between the taps on either side.
proc rp::rungCuts {plan prefer farLeft near reach} {
    set end [endWidth]
    set gates [dict get $plan gates]
    set columns [dict get $plan columns]
    set count [llength $gates]
    set fits {apply {{gates i j left right reach end} {
        set length [expr {[lindex $gates [expr {$j - 1}] 2] - [lindex $gates $i 1] + 2 * $end}]
        expr {($left + $length + $right) / 2.0 <= $reach}
    }}}

    set cuts {}
    set start 0
    while {2 * $start < $count} {
        set left [expr {$start == 0 ? $farLeft : $near}]
        if {$start > 0 && [{*}$fits $gates $start [expr {$count - $start}] $left $near $reach $end]} {
            break
        }
        set best 0
        set bestAny 0
        for {set j [expr {$start + 1}]} {2 * $j <= $count} {incr j} {
            if {![{*}$fits $gates $start $j $left $near $reach $end]} {
                break
            }
            set bestAny $j
            if {[lindex $columns $j 0] in $prefer} {
                set best $j
            }
        }
        if {!$best} {
            set best $bestAny
        }
        if {!$best} {
            return {}
        }
        lappend cuts $best
        set start $best
    }
    foreach cut $cuts {
        lappend cuts [expr {$count - $cut}]
    }
    return [lsort -integer -unique $cuts]
}
