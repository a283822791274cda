# ---------------------------------------------------------------------------
# rungs.test: body tap rungs inside wide rows
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
package require rajprim

namespace eval ::rungtest {}

proc ::rungtest::refused {script} {
    if {![catch {uplevel 1 $script} message]} {
        error "it was accepted"
    }
    return $message
}

proc ::rungtest::count {result} {
    llength [dict get $result rungs]
}

proc ::rungtest::lengths {result} {
    lmap diff [dict get $result diffs] {expr {[lindex $diff 2] - [lindex $diff 0]}}
}

# Options of one pair row as rp::pair builds them
proc ::rungtest::pairRow {nf l} {
    rp::mosCheck test [list -type nfet_01v8_lvt -w 50 -l $l -nf [expr {2 * $nf}] \
        -gate both -dummies 1 -straps m2 -span row -s S -b B -dummy B \
        -drains {A DA B DB} -gates {A GA B GB} -pattern [rp::pairPattern $nf A B] \
        -buses {DA S DB}]
}

# Options of a mirror row of two-finger units, D0 in the middle
proc ::rungtest::mirrorRow {units l} {
    set pattern {}
    foreach device [rp::mirrorOrder [dict create D0 $units D1 $units] D1] {
        lappend pattern $device $device
    }
    rp::mosCheck test [list -type nfet_01v8 -w 50 -l $l -nf [llength $pattern] \
        -gate both -dummies 1 -straps m2 -span row -s S -b B -dummy B \
        -pattern $pattern -drains {D0 D0 D1 D1} -gates {D0 G D1 G} -buses {S D0 D1}]
}

proc ::rungtest::cutNets {o prefer} {
    set columns [dict get [rp::mosPlan $o] columns]
    lmap cut [rp::rungPlan test $o [rp::strapRoom both] $prefer] {lindex $columns $cut 0}
}

# ---------------------------------------------------------------------------
# Where rungs go
# ---------------------------------------------------------------------------

# By hand: a finger pitch of 4.635 + 0.28 um puts 5 fingers (24.825 um)
# in the 29.05 um between two rungs, 2 x (15 - 0.27 - 0.205); 42 fingers
# take 9 diffusions and 8 rungs.
test rungs-issue-example {the wide row the held-out sweep found refused} -body {
    ::rungtest::count [rp::switch_array trg1 -type nfet_01v8 -w 33.57 -l 4.635 -nf 42]
} -result 8

test rungs-ring-alone {the longest two-finger row the ring reaches draws no rung} -body {
    ::rungtest::count [rp::switch_array trg2 -w 50 -l 13.695 -nf 2]
} -result 0

test rungs-first {5 nm longer gates need one rung} -body {
    ::rungtest::count [rp::switch_array trg3 -w 50 -l 13.7 -nf 2]
} -result 1

test rungs-every-finger {20 um gates take a diffusion each} -body {
    set result [rp::switch_array trg4 -w 50 -l 20 -nf 5]
    list [::rungtest::count $result] [lsort -unique [::rungtest::lengths $result]]
} -result {4 20530}

test rungs-even {the inner diffusions of a long row differ by a finger pitch at most} -body {
    set inner [lrange [::rungtest::lengths [rp::switch_array trg5 -type nfet_01v8 \
        -w 33.57 -l 4.635 -nf 42]] 1 end-1]
    expr {[tcl::mathfunc::max {*}$inner] - [tcl::mathfunc::min {*}$inner] <= 4915}
} -result 1

test rungs-pair-on-s {a pair breaks at S columns, mirrored about its centre} -body {
    set o [::rungtest::pairRow 40 0.5]
    set cuts [rp::rungPlan test $o 0 S]
    set count [expr {[llength [dict get [rp::mosPlan $o] columns]] - 1}]
    list [lsort -unique [::rungtest::cutNets $o S]] \
        [expr {[lmap cut $cuts {expr {$count - $cut}}] eq [lreverse $cuts]}]
} -result {S 1}

test rungs-pair-dummies-apart {20 um gates leave each dummy on its own diffusion} -body {
    set cuts [rp::rungPlan test [::rungtest::pairRow 2 20] 0 S]
    set cuts
} -result {1 2 3 4 5}

test rungs-mirror-prefers-s {a long mirror of 1 um gates breaks at S columns} -body {
    lsort -unique [::rungtest::cutNets [::rungtest::mirrorRow 8 1] S]
} -result S

test rungs-mirror-drains {a mirror of 20 um gates must break at drain columns too} -body {
    lsort -unique [::rungtest::cutNets [::rungtest::mirrorRow 2 20] S]
} -result {D0 D1 S}

# Found by a sweep of random sizes: in a two-row pair the ring lies beyond
# the other row, so the far edge of each row is a whole finger from it.
test rungs-pair-cc2-rows {two-row pairs of 22.82 and 20.355 um fingers take rungs at the same columns in both rows} -body {
    lmap {cell call} {
        trg13 {rp::pair trg13 -type nfet_01v8_lvt -w 22.82 -l 5.925 -nf 28 -style cc2}
        trg14 {rp::pair trg14 -type nfet_03v3_nvt -w 20.355 -l 0.8 -nf 28 -style cc2}
    } {
        set xs [lmap rung [dict get [eval $call] rungs] {lindex $rung 0}]
        set unique [lsort -unique -integer $xs]
        list [expr {[llength $unique] > 0}] [expr {[llength $xs] == 2 * [llength $unique]}]
    }
} -result {{1 1} {1 1}}

test rungs-pair-symmetric {the drawn pair keeps its centroids and its rungs mirror about them} -body {
    set result [rp::pair trg6 -type nfet_01v8_lvt -w 50 -l 0.5 -nf 40 -style abba]
    set xs [lmap finger [dict get $result fingers] {
        expr {[lindex $finger 1] + [lindex $finger 3]}
    }]
    set centre [expr {[tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]}]
    set sums [lmap rung [dict get $result rungs] rung2 [lreverse [dict get $result rungs]] {
        expr {abs(2 * ([lindex $rung 0] + [lindex $rung2 2]) - $centre) <= 20}
    }]
    list [llength [dict get $result rungs]] [lsort -unique $sums] \
        [rp::geom::symmetry [rp::geom::boxes trg6] [dict get $result fingers]]
} -result {2 1 {}}

# ---------------------------------------------------------------------------
# How a rung is drawn
# ---------------------------------------------------------------------------

test rungs-tied {each rung's li runs from ring to ring, under a gate bar whose li stops short of it} -body {
    set result [rp::switch_array trg7 -w 50 -l 13.7 -nf 2]
    set boxes [rp::geom::boxes trg7]
    lassign [lindex [dict get $result rungs] 0] rx0 ry0 rx1 ry1
    lassign [dict get $result bbox] bx0 by0 bx1 by1
    set x [expr {($rx0 + $rx1) / 2}]
    set li [dict get $boxes LI]
    set along [rp::geom::uncovered $li y $x [expr {$ry0 - 1000}] [expr {$ry1 + 1000}]]
    set bar [expr {$ry1 + [rp::barGap] + [rp::barHeight] / 2}]
    set across [rp::geom::uncovered $li x $bar [expr {$rx0 - 200}] [expr {$rx1 + 200}]]
    set poly [rp::geom::uncovered [dict get $boxes POLY] x $bar [expr {$rx0 - 200}] [expr {$rx1 + 200}]]
    list $along [llength $across] $poly
} -result {{} 2 {}}

test rungs-pfet-ntap {a wide pfet row takes n+ tap rungs inside its n-well} -body {
    set result [rp::switch_array trg8 -type pfet_01v8 -w 50 -nf 66]
    set boxes [rp::geom::boxes trg8]
    lassign [lindex [dict get $result rungs] 0] rx0 ry0 rx1 ry1
    set x [expr {($rx0 + $rx1) / 2}]
    set y [expr {($ry0 + $ry1) / 2}]
    list [::rungtest::count $result] \
        [rp::geom::uncovered [dict get $boxes TAP] x $y $rx0 $rx1] \
        [rp::geom::uncovered [dict get $boxes NWELL] x $y $rx0 $rx1] \
        [rp::geom::uncovered [dict get $boxes NSDM] x $y $rx0 $rx1]
} -result {1 {} {} {}}

test rungs-devices-unchanged {rungs leave the netlist's devices as they were} -body {
    lmap device [dict get [rp::switch_array trg9 -type nfet_03v3_nvt -w 50 -l 0.9 -nf 24] devices] {
        dict get $device params
    }
} -result {{L 0.9 W 1200 nf 24}}

# ---------------------------------------------------------------------------
# Limits and bad input
# ---------------------------------------------------------------------------

test rungs-nvt-ring-alone {23 thick-oxide fingers stay within the ring's reach} -body {
    ::rungtest::count [rp::switch_array trg10 -type nfet_03v3_nvt -w 50 -l 0.9 -nf 23]
} -result 0

test rungs-dnw {the isolated p-well takes rungs like the substrate} -body {
    ::rungtest::count [rp::dnw_nfet trg11 -w 50 -l 13.7 -nf 2]
} -result 1

test rungs-beyond-reach {a finger that no rung can reach is refused with the rule} -setup {
    set saved [rp::r ptap.ndiff.reach]
    set rp::rule(ptap.ndiff.reach) 10000
} -body {
    ::rungtest::refused {rp::switch_array trg12 -w 50 -l 20 -nf 2}
} -cleanup {
    set rp::rule(ptap.ndiff.reach) $saved
} -result {rp::switch_array: no body tap rung can bring a finger of 20 um within the kit's 10 um of a tap (LU.2)}

test rungs-option-order {rungs must be given in rising order} -body {
    ::rungtest::refused {rp::mosCheck rp::mos {-nf 4 -rungs {3 2}}}
} -result {rp::mos: -rungs '3 2' must be rising column numbers from 1 to 3}

test rungs-option-last {a rung after the last finger is refused, one before it is not} -body {
    list [dict get [rp::mosCheck rp::mos {-nf 4 -rungs 3}] rungs] \
        [::rungtest::refused {rp::mosCheck rp::mos {-nf 4 -rungs 4}}]
} -result {3 {rp::mos: -rungs '4' must be rising column numbers from 1 to 3}}

test rungs-option-garbled {a rung that is not a column number} -body {
    ::rungtest::refused {rp::mosCheck rp::mos {-nf 4 -rungs {2 x}}}
} -result {rp::mos: -rungs '2 x' must be rising column numbers from 1 to 3}

# A ring inside 0 0 100 40 um: 20.205 um from its contacts across the
# middle, so only a rung brings the middle within 15 um.
test rungs-reach-limit {a rung that leaves 15 um passes and 5 nm more is refused} -body {
    set inner {0 0 100000 40000}
    set diff {1000 10000 29000 30000}
    list [rp::reachCheck test nfet_01v8 [list $diff] {{29590 0 30000 40000}} $inner row] \
        [::rungtest::refused {rp::reachCheck test nfet_01v8 [list $diff] {{29600 0 30010 40000}} $inner row}]
} -result {{} {test: row put the middle of the diffusion 15.005 um from the body ring's contacts, over the kit's 15 um (LU.2)}}

test rungs-reach-worst {the farthest diffusion is named whichever comes first} -body {
    set inner {0 0 100000 40000}
    set near {1000 1000 5000 5000}
    set far {10000 10000 60000 30000}
    list [::rungtest::refused {rp::reachCheck test nfet_01v8 [list $near $far] {} $inner row}] \
        [::rungtest::refused {rp::reachCheck test nfet_01v8 [list $far $near] {} $inner row}]
} -result [lrepeat 2 {test: row put the middle of the diffusion 20.205 um from the body ring's contacts, over the kit's 15 um (LU.2)}]

cleanupTests
