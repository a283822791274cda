# ---------------------------------------------------------------------------
# switch_array.tcl: multi-finger switch with its body ring
# ---------------------------------------------------------------------------

namespace eval rp {}

# ---------------------------------------------------------------------------
# Tap ring
# ---------------------------------------------------------------------------
#
# A closed diffusion tap ring with licon, li, mcon and met1 all round.  The
# box given is the inside of the ring; returns the ring's outer box.  The
# default width holds one row of contacts.  A ring round thick-oxide
# devices takes the oxide's own tap layers.

proc rp::tapWidth {} {
    return [expr {[r licon.size] + 2 * [r tap.licon.encl1]}]
}

proc rp::tapRing {polarity x0 y0 x1 y1 {width {}} {oxide lv}} {
    variable oxides
    if {$width eq ""} {
        set width [tapWidth]
    }
    lassign [dict get $oxides $oxide] ptap pcontact ntap ncontact
    set tap [expr {$polarity eq "p" ? $ptap : $ntap}]
    set contact [expr {$polarity eq "p" ? $pcontact : $ncontact}]
    set X0 [expr {$x0 - $width}]
    set Y0 [expr {$y0 - $width}]
    set X1 [expr {$x1 + $width}]
    set Y1 [expr {$y1 + $width}]
    set sides [list \
        [list $X0 $Y0 $X1 $y0] [list $X0 $y1 $X1 $Y1] \
        [list $X0 $y0 $x0 $y1] [list $x1 $y0 $X1 $y1]]
    set inset [r tap.licon.encl1]
    foreach side $sides {
        lassign $side a b c d
        paint $tap $a $b $c $d
        paint li $a $b $c $d
        paint m1 $a $b $c $d
    }
    # contacts on a ring inset from both edges, corners included
    set cx0 [expr {$X0 + $inset}]
    set cy0 [expr {$Y0 + $inset}]
    set cx1 [expr {$X1 - $inset}]
    set cy1 [expr {$Y1 - $inset}]
    set ix0 [expr {$x0 - $inset}]
    set iy0 [expr {$y0 - $inset}]
    set ix1 [expr {$x1 + $inset}]
    set iy1 [expr {$y1 + $inset}]
    foreach side [list \
            [list $cx0 $cy0 $cx1 $iy0] [list $cx0 $iy1 $cx1 $cy1] \
            [list $cx0 $iy0 $ix0 $iy1] [list $ix1 $iy0 $cx1 $iy1]] {
        paint $contact {*}$side
        paint mcon {*}$side
    }
    return [list $X0 $Y0 $X1 $Y1]
}

# How far the point of box farthest from the contacts of a ring round
# inner lies from the nearest of them.  Magic measures the latch-up reach
# square, so each side of the ring covers a band along its whole length.
proc rp::tapDistance {box inner} {
    lassign $box x0 y0 x1 y1
    lassign $inner ix0 iy0 ix1 iy1
    set half [expr {[tapWidth] / 2}]
    set cx0 [expr {$ix0 - $half}]
    set cy0 [expr {$iy0 - $half}]
    set cx1 [expr {$ix1 + $half}]
    set cy1 [expr {$iy1 + $half}]
    set px [expr {max($x0, min($x1, ($cx0 + $cx1) / 2))}]
    set py [expr {max($y0, min($y1, ($cy0 + $cy1) / 2))}]
    return [expr {min($px - $cx0, $cx1 - $px, $py - $cy0, $cy1 - $py)}]
}

# ---------------------------------------------------------------------------
# Body ring round a drawn row
# ---------------------------------------------------------------------------
#
# Places the body tap ring clear of the diffusion and of the poly ends and
# li that reach past a row on a side without a gate bar, runs the li of
# the row's tap rungs out to it, refuses a layout whose diffusion lies
# beyond latch-up reach of the ring and rungs, and adds the n-well of a
# pfet.  Returns the ring's outer box.

proc rp::bodyRing {who type extent diffs {what ""} {rungs {}}} {
    set clear [tapClear $type]
    lassign $extent ex0 ey0 ex1 ey1
    set inner [list [expr {$ex0 - $clear}] [expr {$ey0 - $clear}] \
        [expr {$ex1 + $clear}] [expr {$ey1 + $clear}]]
    reachCheck $who $type $diffs $rungs $inner $what

    set ring [tapRing [expr {[mosPolarity $type] eq "n" ? "p" : "n"}] {*}$inner {} [mosOxide $type]]
    lassign $ring rx0 ry0 rx1 ry1
    lassign $inner ix0 iy0 ix1 iy1
    foreach rung $rungs {
        paint li [lindex $rung 0] $iy0 [lindex $rung 2] $iy1
    }
    if {[mosPolarity $type] eq "p"} {
        set e [r nwell.ntap.encl]
        paint nwell [expr {$rx0 - $e}] [expr {$ry0 - $e}] [expr {$rx1 + $e}] [expr {$ry1 + $e}]
    }
    return $ring
}

# Refuses diffusion beyond latch-up reach of the ring's inside edge or of
# the nearest tap rung on either side.
proc rp::reachCheck {who type diffs rungs inner what} {
    set reach [reachRule $type]
    lassign $inner ix0 iy0 ix1 iy1
    set far 0
    foreach diff $diffs {
        lassign $diff dx0 - dx1 -
        set left $ix0
        set right $ix1
        foreach rung $rungs {
            lassign $rung rx0 - rx1 -
            if {$rx1 <= $dx0} {
                set left [expr {max($left, $rx1)}]
            } elseif {$rx0 >= $dx1} {
                set right [expr {min($right, $rx0)}]
            }
        }
        set far [expr {max($far, [tapDistance $diff [list $left $iy0 $right $iy1]])}]
    }
    if {$far > [r $reach]} {
        error "$who: $what put the middle of the diffusion\
            [fmt [expr {$far / 1000.0}]] um from the body ring's contacts, over the\
            kit's [fmt [expr {[r $reach] / 1000.0}]] um ([ruleName $reach])"
    }
}

# A row of switch fingers whose gate bars are joined by met1 straps at
# both sides; the row's extent takes in the straps.
proc rp::switchRow {mos} {
    set row [mos {*}$mos]
    lassign [dict get $row extent] ex0 ey0 ex1 ey1
    set bars [dict get $row gatebars]
    if {[llength $bars] == 2} {
        set strips [dict get $row strips]
        set sx0 [expr {[lindex $strips 0 2] - [strapRoom both]}]
        set sx1 [expr {$sx0 + 2 * [r m1.width]}]
        set tx1 [expr {[lindex $strips end 4] + [strapRoom both]}]
        set tx0 [expr {$tx1 - 2 * [r m1.width]}]
        lassign [lindex $bars 0] bx0 by0 bx1 by1
        lassign [lindex $bars 1] ux0 uy0 ux1 uy1
        paint m1 $sx0 $by0 $tx1 $by1
        paint m1 $sx0 $uy0 $tx1 $uy1
        paint m1 $sx0 $by0 $sx1 $uy1
        paint m1 $tx0 $by0 $tx1 $uy1
        set ex0 [expr {min($ex0, $sx0)}]
        set ex1 [expr {max($ex1, $tx1)}]
    }
    dict set row extent [list $ex0 $ey0 $ex1 $ey1]
    return $row
}

# What switchRow draws beyond a row's strips at each end
proc rp::strapRoom {gate} {
    return [expr {$gate eq "both" ? [r m1.space] + 2 * [r m1.width] : 0}]
}

# Ties each dummy pad to the body ring by li run straight out to it, so
# the dummies are held off by the body.
proc rp::tieDummies {row ring} {
    lassign $ring rx0 ry0 rx1 ry1
    set inner [tapWidth]
    foreach pad [dict get $row pads] {
        lassign $pad x0 y0 x1 y1
        if {$x0 - $rx0 < $rx1 - $x1} {
            paint li [expr {$rx0 + $inner}] $y0 $x0 $y1
        } else {
            paint li $x1 $y0 [expr {$rx1 - $inner}] $y1
        }
    }
}

# ---------------------------------------------------------------------------
# rp::switch_array
# ---------------------------------------------------------------------------

proc rp::switch_array {cell args} {
    variable mosTypes
    set wMin [expr {[busRoom] / 1000.0}]
    set lMin [expr {[r poly.width] / 1000.0}]
    set spec [list \
        [list type enum nfet_01v8 [dict keys $mosTypes]] \
        [list w    um   2.5       [list $wMin 50 {}]] \
        [list l    um   $lMin     [list $lMin 20 [ruleName poly.width]]] \
        [list nf   int  8         {1 200}] \
        [list gate enum both      {bottom top both}]]

    # A finger too narrow for the met2 buses is refused here with its
    # reason, ahead of the spec's own minimum, which is the same width.
    if {[llength $args] % 2 == 0 && [dict exists $args -w]} {
        mosCheck rp::switch_array [list -w [dict get $args -w] -straps m2]
    }
    set o [options rp::switch_array $spec $args]
    set mos [list -type [dict get $o type] -w [dict get $o w] -l [dict get $o l] \
        -nf [dict get $o nf] -gate [dict get $o gate] -straps m2 \
        -d D -g G -s S -b B]
    lappend mos -rungs [rungPlan rp::switch_array [mosCheck rp::switch_array $mos] \
        [strapRoom [dict get $o gate]]]
    mosCheck rp::switch_array $mos

    generate rp::switch_array $cell {
        set row [switchRow $mos]
        set bars [dict get $row gatebars]

        set ring [bodyRing rp::switch_array [dict get $o type] [dict get $row extent] \
            [dict get $row diffs] "-nf [dict get $o nf] fingers of -w [dict get $o w] um\
            and -l [dict get $o l] um" [dict get $row rungs]]
        lassign $ring rx0 ry0 rx1 ry1

        # ports
        set buses [dict get $row buses]
        port D m2 {*}[dict get $buses D]
        lassign [lindex $bars 0] bx0 by0 bx1 by1
        port G m1 $bx0 $by0 $bx1 $by1
        port S m2 {*}[dict get $buses S]
        port B m1 $rx0 $ry0 $rx1 [expr {$ry0 + [tapWidth]}]

        dict create ports [ports $cell] bbox [bbox] devices [devices $cell] \
            rungs [dict get $row rungs] diffs [dict get $row diffs]
    }
}
