# ---------------------------------------------------------------------------
# passives.tcl: MOS decoupling capacitor, poly resistor, MIM capacitor
# ---------------------------------------------------------------------------

namespace eval rp {
    # Magic's sky130A.tech extracts a res_high_po body with l = drawn length
    # + 0.16 um, the length the model takes, so the body is drawn that much
    # shorter than the -l asked for.
    variable hrpolyExtract 160
}

# Defaults of one of the kit's Magic device generators (sky130A.tcl), which
# hold the size limits its devices are drawn to.
proc rp::kitDefaults {who device} {
    set command ::sky130::${device}_defaults
    if {[info commands $command] eq ""} {
        error "$who: the kit's device generator for $device is not loaded (sky130A.tcl)"
    }
    return [$command]
}

# ---------------------------------------------------------------------------
# rp::moscap
# ---------------------------------------------------------------------------
#
# Rows of nfet_01v8 fingers, gate on TOP, drain, source and body on BOT.
# Each row has its gate bar below it and sits in its own cell of a p+ tap
# ladder, so every row has a tap above and below.  The S/D strips run up
# into the tap above; the gate bars reach out to met2 straps at both ends.

proc rp::moscap {cell args} {
    set wMin [expr {[r fet.width.min] / 1000.0}]
    set lMin [expr {[r poly.width] / 1000.0}]
    set spec [list \
        [list w    um  6   [list $wMin 50 [ruleName fet.width.min]]] \
        [list l    um  4   [list $lMin 20 [ruleName poly.width]]] \
        [list nf   int 8   {1 200}] \
        [list rows int 4   {1 100}]]
    set o [options rp::moscap $spec $args]
    set mos [list -type nfet_01v8 -w [dict get $o w] -l [dict get $o l] \
        -nf [dict get $o nf] -gate bottom -straps m1 -d BOT -g TOP -s BOT -b BOT]
    lappend mos -rungs [rungPlan rp::moscap [mosCheck rp::moscap $mos] \
        [lrepeat 2 [stackMin m1 m2]]]
    mosCheck rp::moscap $mos
    set rows [dict get $o rows]

    generate rp::moscap $cell {
        set row [mos {*}$mos]
        lassign [dict get $row extent] ex0 ey0 ex1 ey1

        # gate pads beyond both ends of the bar, for the met2 straps
        set pad [stackMin m1 m2]
        lassign [lindex [dict get $row gatebars] 0] bx0 by0 bx1 by1
        set padY0 [expr {$by1 - $pad}]
        set pads [list [list [expr {$bx0 - $pad}] $bx0] [list $bx1 [expr {$bx1 + $pad}]]]
        set ex0 [expr {min($ex0, $bx0 - $pad)}]
        set ex1 [expr {max($ex1, $bx1 + $pad)}]
        set ey0 [expr {min($ey0, $padY0)}]

        # tap ladder clear of the diffusion, the poly ends and the li that
        # reach past the row on the side without a gate bar
        set clear [tapClear nfet_01v8]
        set pitch [expr {$ey1 - $ey0 + 2 * $clear + [tapWidth]}]
        set inner [list [expr {$ex0 - $clear}] [expr {$ey0 - $clear}] \
            [expr {$ex1 + $clear}] [expr {$ey1 + $clear}]]

        reachCheck rp::moscap nfet_01v8 [dict get $row diffs] [dict get $row rungs] $inner \
            "-nf [dict get $o nf] fingers of -w [dict get $o w] um and -l [dict get $o l] um"

        for {set k 0} {$k < $rows} {incr k} {
            set dy [expr {$k * $pitch}]
            if {$k > 0} {
                set row [mos {*}$mos -y [expr {$dy / 1000.0}]]
            }
            lassign $inner ix0 iy0 ix1 iy1
            set ring [tapRing p $ix0 [expr {$iy0 + $dy}] $ix1 [expr {$iy1 + $dy}]]
            foreach rung [dict get $row rungs] {
                paint li [lindex $rung 0] [expr {$iy0 + $dy}] [lindex $rung 2] [expr {$iy1 + $dy}]
            }
            if {$k == 0} {
                set bottom $ring
            }

            # drain and source strips up into the tap above
            foreach strip [dict get $row strips] {
                lassign $strip net kind sx0 sy0 sx1 sy1
                paint m1 $sx0 $sy1 $sx1 [expr {$iy1 + $dy}]
            }

            foreach span $pads {
                lassign $span px0 px1
                stack m1 m2 $px0 [expr {$padY0 + $dy}] $px1 [expr {$by1 + $dy}]
            }
        }

        # gate straps on met2, over the tap rungs
        set top [expr {$by1 + ($rows - 1) * $pitch}]
        foreach span $pads {
            lassign $span px0 px1
            paint m2 $px0 $padY0 $px1 $top
        }

        foreach span $pads {
            lassign $span px0 px1
            port TOP m2 $px0 $padY0 $px1 $top
        }
        lassign $bottom rx0 ry0 rx1 ry1
        port BOT m1 $rx0 $ry0 $rx1 [expr {$ry0 + [tapWidth]}]

        dict create ports [ports $cell] bbox [bbox] devices [devices $cell] \
            rungs [dict get $row rungs] diffs [dict get $row diffs] gate [expr {[nm [dict get $o w]] * [nm [dict get $o l]] / 1.0e6 \
                * [dict get $o nf] * $rows}]
    }
}

# ---------------------------------------------------------------------------
# rp::polyres
# ---------------------------------------------------------------------------
#
# Vertical res_high_po segments side by side, joined in series by met1
# straps at alternate ends.  R1 is the bottom end of the first segment.
# A p+ tap ring round the segments carries B, the model's body terminal.

# The kit's res_high_po bodies: a dict from width in nm to model name
proc rp::hrpolyModels {who} {
    set models [dict create]
    set first sky130_fd_pr__res_high_po_0p35
    foreach model [dict get [kitDefaults $who $first] compatible] {
        dict set models [nm [dict get [kitDefaults $who $model] w]] $model
    }
    return $models
}

proc rp::polyres {cell args} {
    variable hrpolyExtract
    set models [hrpolyModels rp::polyres]
    set first [lindex [dict values $models] 0]

    # The kit's generator allows a length whose body is narrower than the
    # body's least width, so the larger of the two limits is taken.
    set lMin [nm [dict get [kitDefaults rp::polyres $first] lmin]]
    set lSource "$first generator"
    if {[r hrpoly.width] + $hrpolyExtract > $lMin} {
        set lMin [expr {[r hrpoly.width] + $hrpolyExtract}]
        set lSource [ruleName hrpoly.width]
    }
    set spec [list \
        [list w        um  0.69 {}] \
        [list l        um  10   [list [fmt [expr {$lMin / 1000.0}]] 200 $lSource]] \
        [list segments int 1    {1 50}]]
    set o [options rp::polyres $spec $args]
    set w [nm [dict get $o w]]
    if {![dict exists $models $w]} {
        set widths [lmap width [dict keys $models] {fmt [expr {$width / 1000.0}]}]
        error "rp::polyres: -w [dict get $o w] um is not one of the kit's res_high_po\
            widths: [join $widths {, }] um"
    }
    set model [dict get $models $w]
    set l [nm [dict get $o l]]
    set segments [dict get $o segments]

    generate rp::polyres $cell {
        set body [expr {$l - $hrpolyExtract}]
        set head [expr {[r hrpoly.licon.len] + 2 * [r li.licon.encl1]}]
        set step [expr {$w + [r hrpoly.space]}]

        # body, contact heads, mcon and met1 of each segment
        set ends {}
        for {set i 0} {$i < $segments} {incr i} {
            set x0 [expr {$i * $step}]
            set x1 [expr {$x0 + $w}]
            paint xhrpoly $x0 0 $x1 $body
            set pair {}
            foreach {hy0 hy1} [list [expr {-$head}] 0 $body [expr {$body + $head}]] {
                paint xpc $x0 $hy0 $x1 $hy1
                set cx0 [expr {$x0 + [r li.licon.encl1]}]
                set cx1 [expr {$x1 - [r li.licon.encl1]}]
                set cy0 [expr {$hy0 + [r li.licon.encl1]}]
                set cy1 [expr {$hy1 - [r li.licon.encl1]}]
                paint mcon $cx0 $cy0 $cx1 $cy1
                set metal [list [expr {$cx0 - [r m1.mcon.encl]}] [expr {$cy0 - [r m1.mcon.encl1]}] \
                                [expr {$cx1 + [r m1.mcon.encl]}] [expr {$cy1 + [r m1.mcon.encl1]}]]
                paint m1 {*}$metal
                lappend pair $metal
            }
            lappend ends $pair
        }

        # series straps: top ends after an even segment, bottom after an odd
        set nets [list R1]
        for {set i 0} {$i < $segments - 1} {incr i} {
            set side [expr {$i % 2 ? 0 : 1}]
            lassign [lindex $ends $i $side] ax0 ay0 ax1 ay1
            lassign [lindex $ends [expr {$i + 1}] $side] bx0 by0 bx1 by1
            paint m1 $ax0 $ay0 $bx1 $ay1
            lappend nets "N[expr {$i + 1}]"
        }
        lappend nets R2
        for {set i 0} {$i < $segments} {incr i} {
            device R $model [list [lindex $nets $i] [lindex $nets [expr {$i + 1}]] B] \
                [list L [fmt [expr {$l / 1000.0}]]]
        }

        set x1 [expr {($segments - 1) * $step + $w}]
        set space [r hrpoly.space]
        set ring [tapRing p [expr {-$space}] [expr {-$head - $space}] \
            [expr {$x1 + $space}] [expr {$body + $head + $space}]]

        port R1 m1 {*}[lindex $ends 0 0]
        port R2 m1 {*}[lindex $ends end [expr {($segments - 1) % 2 ? 0 : 1}]]
        lassign $ring rx0 ry0 rx1 ry1
        port B m1 $rx0 $ry0 $rx1 [expr {$ry0 + [tapWidth]}]

        dict create ports [ports $cell] bbox [bbox] devices [devices $cell] model $model
    }
}

# ---------------------------------------------------------------------------
# rp::mimcap
# ---------------------------------------------------------------------------
#
# One cap_mim_m3_1: the met3 bottom plate round the capm, and the met4 top
# plate over the contact that fills the capm.

proc rp::mimcap {cell args} {
    set model sky130_fd_pr__cap_mim_m3_1
    set kit [kitDefaults rp::mimcap $model]
    set source "$model generator"
    set limits {}
    foreach key {wmin wmax lmin lmax} {
        dict set limits $key [fmt [dict get $kit $key]]
    }
    dict with limits {
        set spec [list \
            [list w um 10 [list $wmin $wmax $source]] \
            [list l um 10 [list $lmin $lmax $source]]]
    }
    set o [options rp::mimcap $spec $args]
    set w [nm [dict get $o w]]
    set l [nm [dict get $o l]]

    generate rp::mimcap $cell {
        paint mimcap 0 0 $w $l
        set e [r capm.m3.encl]
        paint m3 [expr {-$e}] [expr {-$e}] [expr {$w + $e}] [expr {$l + $e}]

        # The contact area holds the via3 cuts with Magic's border round
        # them, so it sits closer to the capm edge than capm.4 reads.
        lassign [viaInfo m3] above cut size margin
        set inset [expr {[r capm.via3.encl] - ($size - [r via3.size]) / 2}]
        paint mimcc $inset $inset [expr {$w - $inset}] [expr {$l - $inset}]
        set top [list [expr {$inset - $margin}] [expr {$inset - $margin}] \
                      [expr {$w - $inset + $margin}] [expr {$l - $inset + $margin}]]
        paint m4 {*}$top

        device C $model {TOP BOT} [list W [fmt [expr {$w / 1000.0}]] L [fmt [expr {$l / 1000.0}]]]
        port TOP m4 {*}$top
        port BOT m3 [expr {-$e}] [expr {-$e}] [expr {$w + $e}] 0
        dict create ports [ports $cell] bbox [bbox] devices [devices $cell]
    }
}
