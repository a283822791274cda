# ---------------------------------------------------------------------------
# dnw_nfet.tcl: nfet array in an isolated p-well
# ---------------------------------------------------------------------------

namespace eval rp {}

proc rp::dnw_nfet {cell args} {
    set wMin [expr {[busRoom] / 1000.0}]
    set lMin [expr {[r poly.width] / 1000.0}]
    set spec [list \
        [list type enum nfet_01v8 {nfet_01v8 nfet_01v8_lvt}] \
        [list w    um   2.5       [list $wMin 50 {}]] \
        [list l    um   $lMin     [list $lMin 20 [ruleName poly.width]]] \
        [list nf   int  4         {1 200}] \
        [list gate enum both      {bottom top both}]]
    if {[llength $args] % 2 == 0 && [dict exists $args -w]} {
        mosCheck rp::dnw_nfet [list -w [dict get $args -w] -straps m2]
    }
    set o [options rp::dnw_nfet $spec $args]
    set mos [list -type [dict get $o type] -w [dict get $o w] -l [dict get $o l] \
        -nf [dict get $o nf] -gate [dict get $o gate] -straps m2 \
        -d D -g G -s S -b PW]
    lappend mos -rungs [rungPlan rp::dnw_nfet [mosCheck rp::dnw_nfet $mos] \
        [strapRoom [dict get $o gate]]]
    mosCheck rp::dnw_nfet $mos

    generate rp::dnw_nfet $cell {
        set row [switchRow $mos]
        set ring [bodyRing rp::dnw_nfet [dict get $o type] [dict get $row extent] \
            [dict get $row diffs] "-nf [dict get $o nf] fingers of -w [dict get $o w] um\
            and -l [dict get $o l] um" [dict get $row rungs]]
        lassign $ring rx0 ry0 rx1 ry1

        # n-well ring over the deep n-well's edge, its n+ tap inside
        set inner [snap [expr {[r nwell.ptap.space]}]]
        set n0 [list [expr {$rx0 - $inner}] [expr {$ry0 - $inner}] \
            [expr {$rx1 + $inner}] [expr {$ry1 + $inner}]]
        set edge [expr {$inner + [r nwell.dnwell.in]}]
        set outer [expr {$edge + [r nwell.dnwell.out]}]
        lassign $n0 nx0 ny0 nx1 ny1
        set span [expr {$outer - $inner}]
        paint nwell [expr {$rx0 - $outer}] [expr {$ry0 - $outer}] [expr {$rx1 + $outer}] $ny0
        paint nwell [expr {$rx0 - $outer}] $ny1 [expr {$rx1 + $outer}] [expr {$ry1 + $outer}]
        paint nwell [expr {$rx0 - $outer}] $ny0 $nx0 $ny1
        paint nwell $nx1 $ny0 [expr {$rx1 + $outer}] $ny1
        paint dnwell [expr {$rx0 - $edge}] [expr {$ry0 - $edge}] \
            [expr {$rx1 + $edge}] [expr {$ry1 + $edge}]
        set e [r nwell.ntap.encl]
        set well [tapRing n [expr {$nx0 - $e}] [expr {$ny0 - $e}] [expr {$nx1 + $e}] [expr {$ny1 + $e}]]
        lassign $well wx0 wy0 wx1 wy1
        if {$wx0 < $rx0 - $outer + $e} {
            error "rp::dnw_nfet: the n+ tap does not fit in the n-well ring"
        }

        # ports
        set buses [dict get $row buses]
        port D m2 {*}[dict get $buses D]
        port G m1 {*}[lindex [dict get $row gatebars] 0]
        port S m2 {*}[dict get $buses S]
        port PW m1 $rx0 $ry0 $rx1 [expr {$ry0 + [tapWidth]}]
        port NW m1 $wx0 $wy0 $wx1 [expr {$wy0 + [tapWidth]}]

        dict create ports [ports $cell] bbox [bbox] devices [devices $cell] \
            ring $ring well $well rungs [dict get $row rungs] diffs [dict get $row diffs]
    }
}
