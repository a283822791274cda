# ---------------------------------------------------------------------------
# geom.tcl: reads drawn geometry back as GDS layer boxes
# ---------------------------------------------------------------------------
#
# The layout is written as CIF in the kit's GDS output style, so what is
# read is what the mask data holds (cuts, implants), not Magic's tile types.

namespace eval rp::geom {}

# Boxes of a loaded cell, flattened: a dict from CIF layer name (MET1,
# VIA2, TAP ...) to a list of {x0 y0 x1 y1} in nm.
proc rp::geom::boxes {cell} {
    if {[lsearch -exact [cellname list allcells] $cell] < 0} {
        error "rp::geom::boxes: no cell $cell is loaded"
    }
    # Magic adds the .cif extension itself
    set stem [file join [tempdir] $cell]
    set file $stem.cif
    file delete -force $file
    load $cell -silent
    cif ostyle gdsii
    cif write $stem
    set boxes [readCif $file $cell]
    file delete -force $file
    return $boxes
}

# Boxes of a loaded cell and of every cell placed in it.  The hierarchy
# is flattened by Magic into a scratch cell first, because readCif takes
# only calls without a transform.
proc rp::geom::flatBoxes {cell} {
    set cells [cellname list allcells]
    if {[lsearch -exact $cells $cell] < 0} {
        error "rp::geom::flatBoxes: no cell $cell is loaded"
    }
    set flat ${cell}_flat
    if {[lsearch -exact $cells $flat] >= 0} {
        error "rp::geom::flatBoxes: a cell $flat exists already"
    }
    load $cell -silent
    magic::flatten $flat
    try {
        return [boxes $flat]
    } finally {
        load $cell -silent
        cellname delete $flat
    }
}

proc rp::geom::tempdir {} {
    set dir [file join [pwd] build tmp]
    file mkdir $dir
    return $dir
}

# Parses Magic's CIF: DS scale, L layer, B length width cx cy, and calls
# C into the symbols it defines.  Anything else in a symbol is an error.
proc rp::geom::readCif {file top} {
    set in [open $file]
    set text [read $in]
    close $in
    set symbols {}
    set names {}
    set symbol ""
    set layer ""
    set scale 1.0
    foreach statement [split [string map {\n " "} $text] ";"] {
        set statement [string trim $statement]
        if {$statement eq "" || [string match "(*" $statement] || $statement eq "E"} {
            continue
        }
        set words [regexp -all -inline {\S+} $statement]
        switch -glob -- [lindex $words 0] {
            DS {
                set symbol [lindex $words 1]
                set scale [expr {double([lindex $words 2]) / [lindex $words 3]}]
                dict set symbols $symbol {boxes {} calls {}}
            }
            DF {
                set symbol ""
            }
            9 {
                dict set names [lindex $words 1] $symbol
            }
            L {
                set layer [lindex $words 1]
            }
            B {
                if {$symbol eq ""} {
                    error "rp::geom: box outside a symbol in $file: $statement"
                }
                lassign [lrange $words 1 4] length width cx cy
                # CIF centimicrons times the symbol's scale, in nm
                set k [expr {$scale * 10.0}]
                set x0 [expr {int(round(($cx - $length / 2.0) * $k))}]
                set x1 [expr {int(round(($cx + $length / 2.0) * $k))}]
                set y0 [expr {int(round(($cy - $width / 2.0) * $k))}]
                set y1 [expr {int(round(($cy + $width / 2.0) * $k))}]
                dict with symbols $symbol {
                    dict lappend boxes $layer [list $x0 $y0 $x1 $y1]
                }
            }
            C {
                if {$symbol eq ""} {
                    continue
                }
                if {[llength $words] != 2} {
                    error "rp::geom: only untransformed calls are read, got '$statement' in $file"
                }
                dict with symbols $symbol {
                    lappend calls [lindex $words 1]
                }
            }
            94 - 95 {}
            default {
                if {$symbol ne ""} {
                    error "rp::geom: cannot read '$statement' in $file"
                }
            }
        }
    }
    if {![dict exists $names $top]} {
        error "rp::geom: $file holds no symbol named $top"
    }
    return [flatten $symbols [dict get $names $top]]
}

proc rp::geom::flatten {symbols symbol} {
    set out [dict get $symbols $symbol boxes]
    foreach call [dict get $symbols $symbol calls] {
        dict for {layer list} [flatten $symbols $call] {
            dict lappend out $layer {*}$list
        }
    }
    return $out
}

# Intervals of [from, to] along a line that no box covers.  The line runs
# along axis x at y = at, or along axis y at x = at.  A box covers a point
# on its edge, so abutting boxes leave no gap.
proc rp::geom::uncovered {boxes axis at from to} {
    set spans {}
    foreach b $boxes {
        lassign $b x0 y0 x1 y1
        if {$axis eq "x"} {
            if {$y0 <= $at && $at <= $y1} {
                lappend spans [list $x0 $x1]
            }
        } elseif {$x0 <= $at && $at <= $x1} {
            lappend spans [list $y0 $y1]
        }
    }
    set holes {}
    set reach $from
    foreach span [lsort -integer -index 0 $spans] {
        lassign $span a b
        if {$a > $reach && $reach < $to} {
            lappend holes [list $reach [expr {min($a, $to)}]]
        }
        set reach [expr {max($reach, $b)}]
    }
    if {$reach < $to} {
        lappend holes [list $reach $to]
    }
    return $holes
}

# Holes in a ring of width rw around the inner box x0 y0 x1 y1 on one
# layer, read along the centre line of each side.  Returns {side from to}
# in nm, along x for bottom and top and along y for left and right.
proc rp::geom::ringHoles {boxes x0 y0 x1 y1 rw} {
    set half [expr {$rw / 2}]
    set lines [list \
        bottom x [expr {$y0 - $half}] [expr {$x0 - $rw}] [expr {$x1 + $rw}] \
        top    x [expr {$y1 + $half}] [expr {$x0 - $rw}] [expr {$x1 + $rw}] \
        left   y [expr {$x0 - $half}] [expr {$y0 - $rw}] [expr {$y1 + $rw}] \
        right  y [expr {$x1 + $half}] [expr {$y0 - $rw}] [expr {$y1 + $rw}]]
    set holes {}
    foreach {side axis at from to} $lines {
        foreach hole [uncovered $boxes $axis $at $from $to] {
            lappend holes [list $side {*}$hole]
        }
    }
    return $holes
}

# ---------------------------------------------------------------------------
# Matched devices
# ---------------------------------------------------------------------------

# Pieces where two box lists overlap
proc rp::geom::overlap {boxesA boxesB} {
    set out {}
    foreach a $boxesA {
        lassign $a ax0 ay0 ax1 ay1
        foreach b $boxesB {
            lassign $b bx0 by0 bx1 by1
            set x0 [expr {max($ax0, $bx0)}]
            set y0 [expr {max($ay0, $by0)}]
            set x1 [expr {min($ax1, $bx1)}]
            set y1 [expr {min($ay1, $by1)}]
            if {$x1 > $x0 && $y1 > $y0} {
                lappend out [list $x0 $y0 $x1 $y1]
            }
        }
    }
    return $out
}

# Area of a box that a list of boxes covers; the list must not overlap
# itself, as a CIF layer does not.
proc rp::geom::covered {box boxes} {
    set area 0
    foreach piece [overlap [list $box] $boxes] {
        lassign $piece x0 y0 x1 y1
        incr area [expr {($x1 - $x0) * ($y1 - $y0)}]
    }
    return $area
}

# Transistor gates of a cell's boxes: poly over diffusion
proc rp::geom::gates {boxes} {
    foreach layer {POLY DIFF} {
        if {![dict exists $boxes $layer]} {
            error "rp::geom::gates: the layout has no $layer"
        }
    }
    return [overlap [dict get $boxes POLY] [dict get $boxes DIFF]]
}

# Checks a common-centroid layout against the fingers its generator
# recorded, {key x0 y0 x1 y1} each.  Every recorded finger must be a gate
# of the layout, every key's centroid must lie on one point within the
# grid, and every gate drawn, dummies included, must have a gate at its
# image turned about that point.  Returns the faults found.
proc rp::geom::symmetry {boxes fingers} {
    if {![llength $fingers]} {
        error "rp::geom::symmetry: no fingers recorded"
    }
    set gates [gates $boxes]
    set faults {}
    set sums [dict create]
    foreach finger $fingers {
        if {[llength $finger] != 5} {
            error "rp::geom::symmetry: finger '$finger' is not {key x0 y0 x1 y1}"
        }
        lassign $finger key x0 y0 x1 y1
        set area [expr {($x1 - $x0) * ($y1 - $y0)}]
        if {$area <= 0 || [covered [list $x0 $y0 $x1 $y1] $gates] != $area} {
            lappend faults "finger missing: $key [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}]"
        }
        # twice the centre, so that sums stay whole
        if {![dict exists $sums $key]} {
            dict set sums $key {0 0 0}
        }
        lassign [dict get $sums $key] sx sy n
        dict set sums $key [list [expr {$sx + $x0 + $x1}] [expr {$sy + $y0 + $y1}] [incr n]]
    }

    set centres {}
    dict for {key sum} $sums {
        lassign $sum sx sy n
        lappend centres $key [expr {double($sx) / $n}] [expr {double($sy) / $n}]
    }
    lassign $centres key0 cx cy
    set grid [rp::r grid]
    foreach {key x y} [lrange $centres 3 end] {
        if {abs($x - $cx) > 2 * $grid || abs($y - $cy) > 2 * $grid} {
            lappend faults [format "centroids differ: %s at %.1f %.1f, %s at %.1f %.1f" \
                $key0 [expr {$cx / 2}] [expr {$cy / 2}] $key [expr {$x / 2}] [expr {$y / 2}]]
        }
    }

    # cx and cy are twice the centre, so a point p turns to cx - p
    foreach gate $gates {
        lassign $gate x0 y0 x1 y1
        set image [list [expr {round($cx - $x1)}] [expr {round($cy - $y1)}] \
            [expr {round($cx - $x0)}] [expr {round($cy - $y0)}]]
        if {[covered $image $gates] != ($x1 - $x0) * ($y1 - $y0)} {
            lappend faults "gate without an image: [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}]"
        }
    }
    return $faults
}

# ---------------------------------------------------------------------------
# Shielded routes
# ---------------------------------------------------------------------------
#
# Each recorded segment is read along lines: on its own layer at the
# centre of both side shields, and on the layers below and above at the
# centre line and under both shields.  Lines run past bends and capped
# ends by their offset, so corners and end caps are read as well.  No
# metal is expected in the gap round another segment or in a declared
# plane opening.  A stretch without metal is reported at its middle as
# {side|below|above layer x y} in um.  Routes without a segment fail, so
# the check never passes on nothing.

namespace eval rp::geom {
    variable cifLayers {li LI m1 MET1 m2 MET2 m3 MET3 m4 MET4 m5 MET5}
}

proc rp::geom::shieldHoles {boxes routes} {
    set found {}
    set count 0
    foreach route $routes {
        set found [concat $found [routeHoles $boxes $route]]
        incr count [llength [dict get $route segments]]
    }
    if {!$count} {
        return [list {no segments}]
    }
    return $found
}

proc rp::geom::routeHoles {boxes route} {
    variable cifLayers
    set metals [dict keys $cifLayers]
    set h [expr {[dict get $route width] / 2}]
    set g [dict get $route gap]
    set r [expr {$h + $g + [dict get $route shield] / 2}]
    set segments [dict get $route segments]
    set last [expr {[llength $segments] - 1}]
    lassign [dict get $route ends] firstEnd lastEnd

    # gap round every segment, as drawn
    set keepOut {}
    foreach segment $segments {
        lassign $segment layer x0 y0 x1 y1
        set d [expr {$h + $g}]
        lappend keepOut [list [expr {min($x0, $x1) - $d}] [expr {min($y0, $y1) - $d}] \
            [expr {max($x0, $x1) + $d}] [expr {max($y0, $y1) + $d}]]
    }

    set found {}
    set i 0
    foreach segment $segments {
        lassign $segment layer x0 y0 x1 y1
        set index [lsearch -exact $metals $layer]
        set below [lindex $metals [expr {$index - 1}]]
        set above [lindex $metals [expr {$index + 1}]]
        if {$y0 == $y1} {
            set axis x
            set c $y0
            set u0 $x0
            set u1 $x1
        } else {
            set axis y
            set c $x0
            set u0 $y0
            set u1 $y1
        }

        # an open end stops flush, every other end is read past by r
        set e0 [expr {$i == 0 && $firstEnd eq $layer ? 0 : $r}]
        set e1 [expr {$i == $last && $lastEnd eq $layer ? 0 : $r}]
        if {$u0 > $u1} {
            lassign [list $u1 $u0 $e1 $e0] u0 u1 e0 e1
        }
        set from [expr {$u0 - $e0}]
        set to [expr {$u1 + $e1}]

        set lines [list side $layer [expr {$c - $r}] side $layer [expr {$c + $r}]]
        foreach kind {below above} plane [list $below $above] {
            foreach at [list $c [expr {$c - $r}] [expr {$c + $r}]] {
                lappend lines $kind $plane $at
            }
        }
        foreach {kind plane at} $lines {
            set cif [dict get $cifLayers $plane]
            set have [expr {[dict exists $boxes $cif] ? [dict get $boxes $cif] : {}}]
            set holes [uncovered $have $axis $at $from $to]
            if {$kind eq "side"} {
                set excused $keepOut
            } else {
                set excused {}
                foreach opening [dict get $route openings] {
                    if {[lindex $opening 0] eq $plane} {
                        lappend excused [lrange $opening 1 end]
                    }
                }
            }
            foreach hole [excuse $holes $excused $axis $at] {
                lassign $hole a b
                set mid [expr {($a + $b) / 2.0}]
                set point [expr {$axis eq "x" ? [list $mid $at] : [list $at $mid]}]
                lappend found [list $kind $plane {*}[lmap v $point {rp::fmt [expr {$v / 1000.0}]}]]
            }
        }
        incr i
    }
    return $found
}

# Holes less the parts that lie strictly inside an excused box
proc rp::geom::excuse {holes boxes axis at} {
    foreach b $boxes {
        lassign $b x0 y0 x1 y1
        if {$axis eq "x"} {
            if {!($y0 < $at && $at < $y1)} {
                continue
            }
            set a0 $x0
            set a1 $x1
        } else {
            if {!($x0 < $at && $at < $x1)} {
                continue
            }
            set a0 $y0
            set a1 $y1
        }
        set holes [rp::spanMinus $holes $a0 $a1]
    }
    return [lmap hole $holes {
        expr {[lindex $hole 1] > [lindex $hole 0] ? $hole : [continue]}
    }]
}
