# ---------------------------------------------------------------------------
# pair.tcl: matched transistor pair with dummies
# ---------------------------------------------------------------------------

namespace eval rp {}

# Finger order of one row, so that each device's fingers share one
# centroid: ABBA, or with four or more fingers a device ABBA of two-finger
# units, whose rows end on S and give both drains equal diffusion.  The
# second row of a two-row pair swaps A and B.
proc rp::pairPattern {count first second} {
    set pattern {}
    if {$count % 4 == 0} {
        for {set i 0} {$i < $count} {incr i 4} {
            lappend pattern $first $first $second $second $second $second $first $first
        }
    } else {
        for {set i 0} {$i < $count} {incr i 2} {
            lappend pattern $first $second $second $first
        }
    }
    return $pattern
}

# Least finger width of a style in nm.  Every row carries the DA, S and DB
# buses on met2, and the two rows of cc2 also land a via2 on each bus under
# its met3 strap.
proc rp::pairLeast {style} {
    set least [busRoom 3]
    if {$style eq "cc2"} {
        while {[busHeight $least 3] < [stackMin m2 m3]} {
            incr least [r grid]
        }
    }
    return $least
}

proc rp::pair {cell args} {
    variable mosTypes
    set lMin [expr {[r poly.width] / 1000.0}]
    set spec [list \
        [list type    enum nfet_01v8_lvt [dict keys $mosTypes]] \
        [list w       um   2.0           {{} 50 {}}] \
        [list l       um   0.5           [list $lMin 20 [ruleName poly.width]]] \
        [list nf      int  2             {1 100}] \
        [list style   enum abba          {abba cc2}] \
        [list gate    enum separate      {separate shared}] \
        [list dummies bool 1]]
    set o [options rp::pair $spec $args]
    set nf [dict get $o nf]
    set style [dict get $o style]

    # least width, set by the style
    set least [pairLeast $style]
    if {[nm [dict get $o w]] < $least} {
        set why [expr {$style eq "cc2"
            ? "whose three met2 buses must each hold a via2 to the met3 straps"
            : "which holds three met2 buses (DA, S and DB)"}]
        error "rp::pair: -w [dict get $o w] um is below [fmt [expr {$least / 1000.0}]] um,\
            the least width of -style $style, $why"
    }

    # Each row carries nf/2 ABBA groups, or nf/4 in each of two rows.
    set per [expr {$style eq "abba" ? 2 : 4}]
    if {$nf % $per} {
        error "rp::pair: -nf $nf is not a multiple of $per, the fingers of one device\
            in a common-centroid -style $style"
    }
    set rows [expr {$style eq "abba" ? 1 : 2}]
    set count [expr {$nf / $rows}]
    set shared [expr {[dict get $o gate] eq "shared"}]
    set gates [expr {$shared ? {A G B G} : {A GA B GB}}]
    # A two-row pair lays its second row's bottom bar over the first row's
    # top bar, where a dummy pad of the second row faces a dummy finger's
    # end cap, so its bars keep the poly space past that end cap.
    set gap [barGap [expr {$rows == 2 ? 2 : ($shared ? 1 : 2)}]]
    set base [list -type [dict get $o type] -w [dict get $o w] -l [dict get $o l] \
        -nf [expr {2 * $count}] -gate both -dummies [dict get $o dummies] -straps m2 \
        -span row -s S -b B -dummy B -drains {A DA B DB} -gates $gates \
        -bargap [fmt [expr {$gap / 1000.0}]]]

    # rows bottom to top; the second is the first turned over
    set rowOptions [list [concat $base [list -pattern [pairPattern $count A B] \
        -buses {DA S DB}]]]
    if {$rows == 2} {
        lappend rowOptions [concat $base [list -pattern [pairPattern $count B A] \
            -buses {DB S DA}]]
    }
    # Both rows break for tap rungs at the same columns, where S lies in
    # both.  Above the first row lies the second, not the ring.
    set straps [expr {$rows == 2 && !$shared ? [strapRoom both] : 0}]
    set above [expr {$rows == 2 ? [nm [dict get $o w]] + 2 * $gap + [barHeight] : 0}]
    set cuts [rungPlan rp::pair [mosCheck rp::pair [lindex $rowOptions 0]] \
        [list $straps 0 $above] S]
    set rowOptions [lmap row $rowOptions {concat $row [list -rungs $cuts]}]
    foreach row $rowOptions {
        mosCheck rp::pair $row
    }

    generate rp::pair $cell {
        set drawn {}
        set y 0
        foreach row $rowOptions {
            set result [mos {*}$row -y [fmt [expr {$y / 1000.0}]]]
            lappend drawn $result
            # the next row's bottom bar lies on this row's top bar
            lassign [dict get $result diff] dx0 dy0 dx1 dy1
            set y [expr {$dy1 + 2 * $gap + [barHeight]}]
        }
        set first [lindex $drawn 0]
        set last [lindex $drawn end]
        lassign [dict get $first extent] ex0 ey0 ex1 ey1
        lassign [dict get $last extent] - - - ey1

        # gates and drains of the two rows
        set fingers {}
        set dummyGates {}
        foreach result $drawn {
            lappend fingers {*}[dict get $result fingers]
            lappend dummyGates {*}[dict get $result dummygates]
        }
        set ports [dict create]
        if {$rows == 1} {
            dict for {net bus} [dict get $first buses] {
                dict set ports $net [list m2 {*}$bus]
            }
        } else {
            set ports [pairStraps $first $last]
        }
        foreach result $drawn {
            dict for {net bars} [dict get $result bars] {
                if {![dict exists $ports $net]} {
                    dict set ports $net [list m1 {*}[lindex $bars 0]]
                }
            }
        }

        # GA bars of a two-row pair meet at met1 straps beyond both ends
        if {$rows == 2 && !$shared} {
            set low [lindex [dict get $first bars GA] 0]
            set high [lindex [dict get $last bars GA] 0]
            set left [expr {$ex0 - [r m1.space]}]
            set right [expr {$ex1 + [r m1.space]}]
            set width [expr {2 * [r m1.width]}]
            foreach {x0 x1} [list [expr {$left - $width}] $left $right [expr {$right + $width}]] {
                paint m1 $x0 [lindex $low 1] $x1 [lindex $high 3]
            }
            paint m1 [expr {$left - $width}] [lindex $low 1] [expr {$right + $width}] [lindex $low 3]
            paint m1 [expr {$left - $width}] [lindex $high 1] [expr {$right + $width}] [lindex $high 3]
            set ex0 [expr {$left - $width}]
            set ex1 [expr {$right + $width}]
        }

        set diffs [concat {*}[lmap result $drawn {dict get $result diffs}]]
        set rungs [concat {*}[lmap result $drawn {dict get $result rungs}]]
        set ring [bodyRing rp::pair [dict get $o type] [list $ex0 $ey0 $ex1 $ey1] $diffs \
            "-nf $nf fingers of -w [dict get $o w] um" $rungs]
        lassign $ring rx0 ry0 rx1 ry1
        foreach result $drawn {
            tieDummies $result $ring
        }

        # ports
        set names [expr {$shared ? {DA DB G S B} : {DA DB GA GB S B}}]
        foreach name $names {
            if {$name eq "B"} {
                port B m1 $rx0 $ry0 $rx1 [expr {$ry0 + [tapWidth]}]
            } else {
                port $name {*}[dict get $ports $name]
            }
        }
        mergeDevices
        dict create ports [ports $cell] bbox [bbox] devices [devices $cell] \
            fingers $fingers dummygates $dummyGates rungs $rungs diffs $diffs
    }
}

# Vertical met3 straps over both rows, one for each of DA, S and DB, each
# landing on its own bus in either row.  DA and DB lie at equal distances
# either side of S, so both drains see the same strap.
proc rp::pairStraps {first last} {
    set width [stackMin m2 m3]
    set pitch [expr {$width + [r m3.space]}]
    lassign [dict get $first diff] dx0 - dx1 -
    set centre [expr {($dx0 + $dx1) / 2 / [r grid] * [r grid]}]
    set x0 [dict create DA [expr {$centre - $pitch - $width / 2}] \
        S [expr {$centre - $width / 2}] DB [expr {$centre + $pitch - $width / 2}]]
    set y0 [lindex [dict get $first buses DA] 1]
    set y1 [lindex [dict get $last buses DA] 3]
    set ports [dict create]
    dict for {net x} $x0 {
        set x1 [expr {$x + $width}]
        paint m3 $x $y0 $x1 $y1
        foreach result [list $first $last] {
            lassign [dict get $result buses $net] - by0 - by1
            stack m2 m3 $x $by0 $x1 $by1
        }
        dict set ports $net [list m3 $x $y0 $x1 $y1]
    }
    return $ports
}
