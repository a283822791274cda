# ---------------------------------------------------------------------------
# ccmirror.tcl: common-centroid current mirror with dummies
# ---------------------------------------------------------------------------

namespace eval rp {}

# Unit order of the row: the diode's units in the centre and each output's
# units split evenly to both sides, nearest first, so every device shares
# the diode's centroid.  An odd unit of the diode sits on the centre.
proc rp::mirrorOrder {units outputs} {
    set half {}
    foreach device [list D0 {*}$outputs] {
        set count [dict get $units $device]
        lappend half {*}[lrepeat [expr {$count / 2}] $device]
    }
    set centre [expr {[dict get $units D0] % 2 ? {D0} : {}}]
    return [concat [lreverse $half] $centre $half]
}

# Met2 buses over each finger: S, the diode and every output, which is one
# when the outputs are joined.
proc rp::mirrorBuses {ratio outputs} {
    return [expr {$outputs eq "joined" ? 3 : 2 + $ratio}]
}

proc rp::ccmirror {cell args} {
    variable mosTypes
    set lMin [expr {[r poly.width] / 1000.0}]
    set spec [list \
        [list type    enum pfet_01v8 [dict keys $mosTypes]] \
        [list w       um   2.0       {{} 50 {}}] \
        [list l       um   1.0       [list $lMin 20 [ruleName poly.width]]] \
        [list units   int  2         {1 50}] \
        [list ratio   int  1         {1 16}] \
        [list outputs enum separate  {separate joined}] \
        [list dummies bool 1]]
    set o [options rp::ccmirror $spec $args]
    set units [dict get $o units]
    set ratio [dict get $o ratio]
    set mode [dict get $o outputs]

    # one row, two fingers a unit
    set rowLimit [lindex [lsearch -inline -index 0 [mosSpec] nf] 3 1]
    set total [expr {$units * (1 + $ratio)}]
    if {2 * $total > $rowLimit} {
        error "rp::ccmirror: -units $units and -ratio $ratio with -outputs $mode give\
            $total units, [expr {2 * $total}] fingers in one row, above the limit of\
            $rowLimit; -units x (1 + -ratio) must be at most [expr {$rowLimit / 2}]"
    }

    # least width, set by the bus count
    set buses [mirrorBuses $ratio $mode]
    set least [busRoom $buses]
    if {[nm [dict get $o w]] < $least} {
        set setBy [expr {$mode eq "joined" ? "-outputs joined"
            : "-ratio $ratio with -outputs separate"}]
        error "rp::ccmirror: -w [dict get $o w] um is below [fmt [expr {$least / 1000.0}]] um,\
            the least width of $setBy, which needs $buses met2 buses, one for S and one\
            for each device"
    }

    # units of each device; a unit is two fingers about one drain column
    set counts [dict create D0 $units]
    if {[dict get $o outputs] eq "joined"} {
        set outputs {DOUT}
        dict set counts DOUT [expr {$units * $ratio}]
    } else {
        set outputs {}
        for {set i 1} {$i <= $ratio} {incr i} {
            lappend outputs D$i
            dict set counts D$i $units
        }
    }
    foreach device $outputs {
        if {[dict get $counts $device] % 2} {
            error "rp::ccmirror: -units $units gives $device an odd number of units,\
                which cannot share the diode's centroid; use an even -units"
        }
    }

    set pattern {}
    foreach device [mirrorOrder $counts $outputs] {
        lappend pattern $device $device
    }
    set drains {}
    set gates {}
    foreach device [list D0 {*}$outputs] {
        lappend drains $device $device
        lappend gates $device G
    }
    set mos [list -type [dict get $o type] -w [dict get $o w] -l [dict get $o l] \
        -nf [llength $pattern] -gate both -dummies [dict get $o dummies] -straps m2 \
        -span row -s S -b B -dummy B -pattern $pattern -drains $drains -gates $gates \
        -buses [list S D0 {*}$outputs]]
    lappend mos -rungs [rungPlan rp::ccmirror [mosCheck rp::ccmirror $mos] [strapRoom both] S]
    mosCheck rp::ccmirror $mos

    generate rp::ccmirror $cell {
        set row [switchRow $mos]
        set ring [bodyRing rp::ccmirror [dict get $o type] [dict get $row extent] \
            [dict get $row diffs] "[llength $pattern] fingers of -w [dict get $o w] um" \
            [dict get $row rungs]]
        lassign $ring rx0 ry0 rx1 ry1
        tieDummies $row $ring

        # ports
        set buses [dict get $row buses]
        foreach device [list D0 {*}$outputs] {
            port $device m2 {*}[dict get $buses $device]
        }
        port G m1 {*}[lindex [dict get $row gatebars] 0]
        port S m2 {*}[dict get $buses S]
        port B m1 $rx0 $ry0 $rx1 [expr {$ry0 + [tapWidth]}]

        mergeDevices
        dict create ports [ports $cell] bbox [bbox] devices [devices $cell] \
            fingers [dict get $row fingers] dummygates [dict get $row dummygates] \
            rungs [dict get $row rungs] diffs [dict get $row diffs]
    }
}
