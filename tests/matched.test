# ---------------------------------------------------------------------------
# matched.test: matched pairs and common-centroid mirrors
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
package require rajprim

namespace eval ::matchtest {
    variable out build/tests/matched
}

# Runs a generator that must fail; returns its message, and an error of
# its own if the cell is left behind.
proc ::matchtest::refused {cell script} {
    if {![catch {uplevel 1 $script} message]} {
        error "the generator accepted it"
    }
    if {[lsearch -exact [cellname list allcells] $cell] >= 0} {
        error "cell $cell was left behind: $message"
    }
    return $message
}

# Runs a generator that its option checks must refuse before a cell is
# begun; returns the message.
proc ::matchtest::validated {script} {
    variable begun 0
    trace add execution ::rp::begin enter ::matchtest::begun
    try {
        set failed [catch {uplevel 1 $script} message]
    } finally {
        trace remove execution ::rp::begin enter ::matchtest::begun
    }
    if {!$failed} {
        error "the generator accepted it"
    }
    if {$begun} {
        error "a cell was begun before the refusal: $message"
    }
    return $message
}

proc ::matchtest::begun {args} {
    variable begun
    set begun 1
}

# rp::mos in a cell of the test's own
proc ::matchtest::row {cell args} {
    rp::generate test $cell {
        set row [rp::mos {*}$args]
        rp::port X m1 {*}[lrange [lindex [dict get $row strips] 0] 2 end]
        set row
    }
}

# Symmetry faults of a drawn cell against its recorded fingers
proc ::matchtest::symmetry {cell result} {
    rp::geom::symmetry [rp::geom::boxes $cell] [dict get $result fingers]
}

# Device lines of a written subcircuit: {pins model params}
proc ::matchtest::written {file} {
    set in [open $file]
    set devices {}
    foreach line [split [read $in] \n] {
        if {[string match X* $line]} {
            set words [split $line]
            set params {}
            foreach word [lrange $words 6 end] {
                lappend params {*}[split $word =]
            }
            lappend devices [list [lrange $words 1 4] [lindex $words 5] $params]
        }
    }
    close $in
    return $devices
}

# Gates read back from the mask layers: count, total width and lengths
proc ::matchtest::drawn {cell} {
    set gates [rp::geom::gates [rp::geom::boxes $cell]]
    set widths [dict create]
    foreach gate $gates {
        lassign $gate x0 y0 x1 y1
        dict incr widths "$x0 $x1 $y0" [expr {$y1 - $y0}]
    }
    set total 0
    set lengths {}
    dict for {key w} $widths {
        lassign $key x0 x1
        incr total $w
        lappend lengths [expr {$x1 - $x0}]
    }
    list [dict size $widths] $total [lsort -unique $lengths]
}

# ---------------------------------------------------------------------------
# Rows of several devices in rp::mos
# ---------------------------------------------------------------------------

test matched-mos-shared-drain {fingers about a drain column must be one device} -body {
    ::matchtest::refused mxtm1 {
        ::matchtest::row mxtm1 -w 2 -nf 4 -pattern {A B A B} -drains {A DA B DB} -gates {A G B G}
    }
} -result {rp::mos: -pattern 'A B A B' cannot share diffusion: fingers 1 and 2 share a drain column but drain into DA and DB}

test matched-mos-nf {the finger count must match the pattern} -body {
    ::matchtest::refused mxtm2 {
        ::matchtest::row mxtm2 -w 2 -nf 3 -pattern {A B B A} -drains {A DA B DB} -gates {A G B G}
    }
} -result {rp::mos: -nf 3 does not match the 4 fingers of -pattern 'A B B A'}

test matched-mos-no-drain {every key of the pattern needs a drain} -body {
    ::matchtest::refused mxtm3 {
        ::matchtest::row mxtm3 -w 2 -nf 4 -pattern {A B B A} -drains {A DA} -gates {A G B G}
    }
} -result {rp::mos: -drains names no net for 'B' of -pattern}

test matched-mos-bad-net {a drain that is not a net name} -body {
    ::matchtest::refused mxtm4 {
        ::matchtest::row mxtm4 -w 2 -nf 4 -pattern {A B B A} -drains {A DA B {x y}} -gates {A G B G}
    }
} -result {rp::mos: -drains B 'x y' is not a net name (one word of letters, digits and _ [ ] < > .)}

test matched-mos-three-gates {a row holds two gate nets at most} -body {
    ::matchtest::refused mxtm5 {
        ::matchtest::row mxtm5 -w 2 -nf 4 -pattern {A B B C} -drains {A D B D C D} \
            -gates {A G1 B G2 C G3}
    }
} -result {rp::mos: a row holds at most two gate nets, one on each side, got G1, G2, G3}

test matched-mos-sides {two gate nets cannot share a side} -body {
    ::matchtest::refused mxtm6 {
        ::matchtest::row mxtm6 -w 2 -nf 4 -pattern {A B B A} -drains {A DA B DB} \
            -gates {A GA B GB} -sides {GA both}
    }
} -result {rp::mos: gate nets GA and GB both need the top side}

test matched-mos-buses {the bus order must name every column net once} -body {
    ::matchtest::refused mxtm7 {
        ::matchtest::row mxtm7 -w 2 -nf 4 -pattern {A B B A} -drains {A DA B DB} \
            -gates {A GA B GB} -straps m2 -buses {DA S}
    }
} -result {rp::mos: -buses 'DA S' must name each of DA, DB, S once}

test matched-mos-bargap {a gate bar gap below the least} -body {
    ::matchtest::refused mxtm8 {
        ::matchtest::row mxtm8 -w 2 -nf 4 -pattern {A B B A} -drains {A DA B DB} \
            -gates {A GA B GB} -bargap 0.335
    }
} -result {rp::mos: -bargap 0.335 um is below the least gate bar gap of 0.34 um}

test matched-mos-bus-room {three buses need more width than two} -body {
    ::matchtest::refused mxtm9 {
        ::matchtest::row mxtm9 -w 1.235 -nf 4 -pattern {A B B A} -drains {A DA B DB} \
            -gates {A GA B GB} -straps m2
    }
} -result {rp::mos: -w 1.235 um is below 1.24 um, the least that holds 3 buses on met2 (-straps m2)}

# ---------------------------------------------------------------------------
# rp::pair options
# ---------------------------------------------------------------------------

test matched-pair-unknown {an unknown option names the known ones} -body {
    ::matchtest::refused mxtp1 {rp::pair mxtp1 -fingers 2}
} -result {rp::pair: unknown option -fingers (known: -type, -w, -l, -nf, -style, -gate, -dummies)}

test matched-pair-nokit {a device type the kit lacks} -body {
    ::matchtest::refused mxtp2 {rp::pair mxtp2 -type nokit}
} -result {rp::pair: -type 'nokit' is not one of: nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt, nfet_03v3_nvt}

test matched-pair-w-below {a finger just too narrow for three buses} -body {
    ::matchtest::refused mxtp3 {rp::pair mxtp3 -w 1.235}
} -result {rp::pair: -w 1.235 um is below 1.24 um, the least width of -style abba, which holds three met2 buses (DA, S and DB)}

test matched-pair-l-below {a gate just under the kit's least length} -body {
    ::matchtest::refused mxtp4 {rp::pair mxtp4 -type nfet_01v8 -l 0.145}
} -result {rp::pair: -l 0.145 um is below the kit's minimum of 0.15 um (poly.1a)}

test matched-pair-l-lvt {the lvt pfet's least length} -body {
    ::matchtest::refused mxtp5 {rp::pair mxtp5 -type pfet_01v8_lvt -l 0.345}
} -result {rp::pair: -l 0.345 um is below the kit's minimum of 0.35 um for pfet_01v8_lvt (poly.1b)}

test matched-pair-nf-below {no fingers} -body {
    ::matchtest::refused mxtp6 {rp::pair mxtp6 -nf 0}
} -result {rp::pair: -nf 0 is below the minimum of 1}

test matched-pair-nf-odd {an ABBA row needs an even finger count} -body {
    ::matchtest::refused mxtp7 {rp::pair mxtp7 -nf 3}
} -result {rp::pair: -nf 3 is not a multiple of 2, the fingers of one device in a common-centroid -style abba}

test matched-pair-nf-cc2 {two rows need a multiple of four} -body {
    ::matchtest::refused mxtp8 {rp::pair mxtp8 -nf 6 -style cc2}
} -result {rp::pair: -nf 6 is not a multiple of 4, the fingers of one device in a common-centroid -style cc2}

test matched-pair-cc2-via {two rows need buses that hold a via2} -body {
    ::matchtest::validated {rp::pair mxtp9 -w 1.385 -nf 4 -style cc2}
} -result {rp::pair: -w 1.385 um is below 1.39 um, the least width of -style cc2, whose three met2 buses must each hold a via2 to the met3 straps}

test matched-pair-cc2-documented {the documented least width of 1.24 um under -style cc2} -body {
    ::matchtest::validated {rp::pair mxtp30 -w 1.24 -nf 4 -style cc2}
} -result {rp::pair: -w 1.24 um is below 1.39 um, the least width of -style cc2, whose three met2 buses must each hold a via2 to the met3 straps}

test matched-pair-least-draws {the least width of each style draws} -body {
    list [dict get [rp::pair mxtp31 -w 1.24 -nf 2] ports] \
        [dict get [rp::pair mxtp32 -w 1.39 -nf 4 -style cc2] ports]
} -result {{DA DB GA GB S B} {DA DB GA GB S B}}

test matched-pair-least-by-style {the buses set the least of abba, the via2 that of cc2} -body {
    list [rp::pairLeast abba] [rp::pairLeast cc2] [rp::busRoom 3] \
        [rp::busHeight 1385 3] [rp::busHeight 1390 3] [rp::stackMin m2 m3]
} -result {1240 1390 1240 365 370 370}

test matched-pair-least-option-order {the least is the same with -style given first} -body {
    ::matchtest::validated {rp::pair mxtp33 -style cc2 -nf 4 -w 1.385}
} -result {rp::pair: -w 1.385 um is below 1.39 um, the least width of -style cc2, whose three met2 buses must each hold a via2 to the met3 straps}

test matched-pair-w-garbled {a width written with a comma} -body {
    ::matchtest::validated {rp::pair mxtp34 -w 1,39 -style cc2}
} -result {rp::pair: -w '1,39' is not a length in um}

test matched-pair-style-garbled {a style in capitals} -body {
    ::matchtest::validated {rp::pair mxtp35 -w 1.39 -style CC2}
} -result {rp::pair: -style 'CC2' is not one of: abba, cc2}

# ---------------------------------------------------------------------------
# rp::pair geometry
# ---------------------------------------------------------------------------

test matched-pair-ports {ports of separate and shared gates} -body {
    list [dict get [rp::pair mxtp12] ports] [dict get [rp::pair mxtp13 -gate shared] ports]
} -result {{DA DB GA GB S B} {DA DB G S B}}

test matched-pair-symmetric {A and B share one centroid, and the gates are symmetric} -body {
    set faults {}
    foreach {cell options} {
        mxtp20 {-w 2 -nf 2}
        mxtp21 {-w 2 -nf 8 -l 1}
        mxtp22 {-w 2 -nf 4 -style cc2}
        mxtp23 {-w 2 -nf 8 -style cc2}
    } {
        lappend faults $cell [::matchtest::symmetry $cell [rp::pair $cell {*}$options]]
    }
    set faults
} -result {mxtp20 {} mxtp21 {} mxtp22 {} mxtp23 {}}

test matched-pair-dummy-missing {a pair with one dummy gone is not symmetric} -body {
    set result [rp::pair mxtp24 -w 2 -nf 2]
    set gate [lindex [dict get $result dummygates] 0]
    load mxtp24
    rp::erase poly {*}$gate
    ::matchtest::symmetry mxtp24 $result
} -match glob -result {{gate without an image: *}}

test matched-pair-finger-missing {a recorded finger that is not drawn} -body {
    set result [rp::pair mxtp25 -w 2 -nf 2]
    set gate [lindex [dict get $result fingers] 1]
    load mxtp25
    rp::erase poly {*}[lrange $gate 1 end]
    lindex [::matchtest::symmetry mxtp25 $result] 0
} -match glob -result {finger missing: B *}

test matched-pair-no-dummies {a pair drawn without dummies is still symmetric} -body {
    ::matchtest::symmetry mxtp26 [rp::pair mxtp26 -w 2 -nf 4 -dummies 0]
} -result {}

# ---------------------------------------------------------------------------
# The symmetry check on boxes written into the test
# ---------------------------------------------------------------------------

# Two rows of two gates, 100 nm long and 1000 nm wide, at x 0 and 300
namespace eval ::matchtest {
    variable square [dict create \
        POLY {{0 0 100 1000} {300 0 400 1000}} \
        DIFF {{-100 0 500 1000}}]
}

test matched-symmetry-centroids {unequal centroids, keys in either order} -body {
    list \
        [rp::geom::symmetry $::matchtest::square {{A 0 0 100 1000} {B 300 0 400 1000}}] \
        [rp::geom::symmetry $::matchtest::square {{B 300 0 400 1000} {A 0 0 100 1000}}]
} -result {{{centroids differ: A at 50.0 500.0, B at 350.0 500.0} {gate without an image: 350 500}} {{centroids differ: B at 350.0 500.0, A at 50.0 500.0} {gate without an image: 50 500}}}

test matched-symmetry-one-grid {centroids one grid step apart pass, two steps fail} -body {
    set boxes [dict create POLY {{0 0 100 1000} {200 0 300 1000}} DIFF {{0 0 300 1000}}]
    set faults {}
    foreach cut {220 240} {
        set fingers [list {A 0 0 100 1000} {A 200 0 300 1000} {B 0 0 100 1000} [list B $cut 0 300 1000]]
        lappend faults [lsearch -all -inline -glob [rp::geom::symmetry $boxes $fingers] centroids*]
    }
    set faults
} -result {{} {{centroids differ: A at 150.0 500.0, B at 160.0 500.0}}}

test matched-symmetry-empty {no recorded fingers is an error} -body {
    catch {rp::geom::symmetry $::matchtest::square {}} message
    set message
} -result {rp::geom::symmetry: no fingers recorded}

test matched-symmetry-garbled {a garbled finger record is an error} -body {
    catch {rp::geom::symmetry $::matchtest::square {{A 0 0 100}}} message
    set message
} -result {rp::geom::symmetry: finger 'A 0 0 100' is not {key x0 y0 x1 y1}}

test matched-symmetry-no-poly {a layout without poly is an error} -body {
    catch {rp::geom::symmetry [dict create DIFF {{0 0 1 1}}] {{A 0 0 1 1}}} message
    set message
} -result {rp::geom::gates: the layout has no POLY}

# ---------------------------------------------------------------------------
# rp::ccmirror
# ---------------------------------------------------------------------------

test matched-mirror-unknown {an unknown option names the known ones} -body {
    ::matchtest::refused mxtc1 {rp::ccmirror mxtc1 -n 4}
} -result {rp::ccmirror: unknown option -n (known: -type, -w, -l, -units, -ratio, -outputs, -dummies)}

test matched-mirror-nokit {a device type the kit lacks} -body {
    ::matchtest::refused mxtc2 {rp::ccmirror mxtc2 -type nokit}
} -result {rp::ccmirror: -type 'nokit' is not one of: nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt, nfet_03v3_nvt}

test matched-mirror-w-below {a finger just too narrow for three buses} -body {
    ::matchtest::refused mxtc3 {rp::ccmirror mxtc3 -w 1.235}
} -result {rp::ccmirror: -w 1.235 um is below 1.24 um, the least width of -ratio 1 with -outputs separate, which needs 3 met2 buses, one for S and one for each device}

test matched-mirror-l-below {a gate just under the kit's least length} -body {
    ::matchtest::refused mxtc4 {rp::ccmirror mxtc4 -l 0.145}
} -result {rp::ccmirror: -l 0.145 um is below the kit's minimum of 0.15 um (poly.1a)}

test matched-mirror-units-below {no units} -body {
    ::matchtest::refused mxtc5 {rp::ccmirror mxtc5 -units 0}
} -result {rp::ccmirror: -units 0 is below the minimum of 1}

test matched-mirror-ratio-below {a ratio of zero} -body {
    ::matchtest::refused mxtc6 {rp::ccmirror mxtc6 -ratio 0}
} -result {rp::ccmirror: -ratio 0 is below the minimum of 1}

test matched-mirror-odd-units {an output of one unit cannot share the centroid} -body {
    ::matchtest::refused mxtc7 {rp::ccmirror mxtc7 -units 1}
} -result {rp::ccmirror: -units 1 gives D1 an odd number of units, which cannot share the diode's centroid; use an even -units}

test matched-mirror-buses {separate outputs need a bus each} -body {
    ::matchtest::refused mxtc8 {rp::ccmirror mxtc8 -w 2 -ratio 4}
} -result {rp::ccmirror: -w 2 um is below 2.62 um, the least width of -ratio 4 with -outputs separate, which needs 6 met2 buses, one for S and one for each device}

test matched-mirror-documented {the documented least width of 1.24 um at -ratio 2} -body {
    ::matchtest::validated {rp::ccmirror mxtc30 -units 2 -ratio 2 -w 1.24}
} -result {rp::ccmirror: -w 1.24 um is below 1.7 um, the least width of -ratio 2 with -outputs separate, which needs 4 met2 buses, one for S and one for each device}

test matched-mirror-least-separate {separate outputs at their least width and 5 nm below} -body {
    list [dict get [rp::ccmirror mxtc31 -units 2 -ratio 2 -w 1.7] ports] \
        [::matchtest::validated {rp::ccmirror mxtc32 -units 2 -ratio 2 -w 1.695}]
} -result {{D0 D1 D2 G S B} {rp::ccmirror: -w 1.695 um is below 1.7 um, the least width of -ratio 2 with -outputs separate, which needs 4 met2 buses, one for S and one for each device}}

test matched-mirror-least-joined {a joined output at its least width and 5 nm below} -body {
    list [dict get [rp::ccmirror mxtc33 -units 2 -ratio 2 -w 1.24 -outputs joined] ports] \
        [::matchtest::validated {rp::ccmirror mxtc34 -units 2 -ratio 2 -w 1.235 -outputs joined}]
} -result {{D0 DOUT G S B} {rp::ccmirror: -w 1.235 um is below 1.24 um, the least width of -outputs joined, which needs 3 met2 buses, one for S and one for each device}}

test matched-mirror-least-ratio16 {the greatest ratio with separate outputs at its least width and 5 nm below} -body {
    list [llength [dict get [rp::ccmirror mxtc35 -units 2 -ratio 16 -w 8.14] ports]] \
        [::matchtest::validated {rp::ccmirror mxtc36 -units 2 -ratio 16 -w 8.135}]
} -result {20 {rp::ccmirror: -w 8.135 um is below 8.14 um, the least width of -ratio 16 with -outputs separate, which needs 18 met2 buses, one for S and one for each device}}

test matched-mirror-least-by-outputs {separate outputs need more width than joined, not less} -body {
    lmap {ratio mode} {1 separate 1 joined 2 separate 2 joined 16 joined 16 separate} {
        rp::busRoom [rp::mirrorBuses $ratio $mode]
    }
} -result {1240 1240 1700 1240 1240 8140}

test matched-mirror-fingers-issue {a mirror past one row of fingers, named by its own options} -body {
    ::matchtest::validated {rp::ccmirror mxtc37 -units 6 -ratio 16}
} -result {rp::ccmirror: -units 6 and -ratio 16 with -outputs separate give 102 units, 204 fingers in one row, above the limit of 200; -units x (1 + -ratio) must be at most 100}

test matched-mirror-fingers-separate {separate outputs at 100 units draw, at 102 are refused} -body {
    set result [rp::ccmirror mxtc38 -units 50 -ratio 1 -w 1.24]
    list [llength [dict get $result fingers]] \
        [::matchtest::validated {rp::ccmirror mxtc39 -units 34 -ratio 2 -w 1.7}]
} -result {200 {rp::ccmirror: -units 34 and -ratio 2 with -outputs separate give 102 units, 204 fingers in one row, above the limit of 200; -units x (1 + -ratio) must be at most 100}}

test matched-mirror-fingers-joined {a joined output at 100 units draws, at 102 is refused} -body {
    set result [rp::ccmirror mxtc40 -units 20 -ratio 4 -outputs joined -w 1.24]
    list [llength [dict get $result fingers]] \
        [::matchtest::validated {rp::ccmirror mxtc41 -units 6 -ratio 16 -outputs joined}]
} -result {200 {rp::ccmirror: -units 6 and -ratio 16 with -outputs joined give 102 units, 204 fingers in one row, above the limit of 200; -units x (1 + -ratio) must be at most 100}}

test matched-mirror-fingers-order {units and ratio swapped in size and in order} -body {
    list [::matchtest::validated {rp::ccmirror mxtc42 -ratio 2 -units 34 -w 1.7}] \
        [::matchtest::validated {rp::ccmirror mxtc43 -units 17 -ratio 5 -outputs joined}]
} -result {{rp::ccmirror: -units 34 and -ratio 2 with -outputs separate give 102 units, 204 fingers in one row, above the limit of 200; -units x (1 + -ratio) must be at most 100} {rp::ccmirror: -units 17 and -ratio 5 with -outputs joined give 102 units, 204 fingers in one row, above the limit of 200; -units x (1 + -ratio) must be at most 100}}

test matched-mirror-ratio-garbled {an empty ratio} -body {
    ::matchtest::validated {rp::ccmirror mxtc44 -units 2 -ratio {}}
} -result {rp::ccmirror: -ratio '' is not an integer}

test matched-mirror-outputs-garbled {an output mode the generator lacks} -body {
    ::matchtest::validated {rp::ccmirror mxtc45 -units 2 -outputs both}
} -result {rp::ccmirror: -outputs 'both' is not one of: separate, joined}

test matched-mirror-order {the diode in the centre, outputs split to both sides} -body {
    list [rp::mirrorOrder {D0 2 D1 2} D1] [rp::mirrorOrder {D0 1 DOUT 4} DOUT] \
        [rp::mirrorOrder {D0 2 D1 2 D2 2} {D1 D2}]
} -result {{D1 D0 D0 D1} {DOUT DOUT D0 DOUT DOUT} {D2 D1 D0 D0 D1 D2}}

test matched-mirror-symmetric {every device shares the diode's centroid} -body {
    set faults {}
    foreach {cell options} {
        mxtc13 {-units 2}
        mxtc14 {-units 2 -ratio 4 -outputs joined}
        mxtc15 {-w 3 -units 2 -ratio 3}
        mxtc16 {-units 3 -ratio 2 -outputs joined}
    } {
        lappend faults $cell [::matchtest::symmetry $cell [rp::ccmirror $cell {*}$options]]
    }
    set faults
} -result {mxtc13 {} mxtc14 {} mxtc15 {} mxtc16 {}}

test matched-mirror-dummy-missing {a mirror with one dummy gone is not symmetric} -body {
    set result [rp::ccmirror mxtc17 -units 2]
    set gate [lindex [dict get $result dummygates] end]
    load mxtc17
    rp::erase poly {*}$gate
    ::matchtest::symmetry mxtc17 $result
} -match glob -result {{gate without an image: *}}

# ---------------------------------------------------------------------------
# Netlists
# ---------------------------------------------------------------------------

test matched-netlist-pair {the pair: A, B and the dummies as drawn} -body {
    rp::pair mxtn1 -type nfet_01v8_lvt -w 2 -nf 2 -l 0.5
    lassign [rp::write mxtn1 $::matchtest::out] mag gds spice
    list [::matchtest::written $spice] [::matchtest::drawn mxtn1]
} -result {{{{DA GA S B} sky130_fd_pr__nfet_01v8_lvt {L 0.5 W 4 nf 2}} {{DB GB S B} sky130_fd_pr__nfet_01v8_lvt {L 0.5 W 4 nf 2}} {{DA B B B} sky130_fd_pr__nfet_01v8_lvt {L 0.5 W 4 nf 2}}} {6 12000 500}}

test matched-netlist-cc2 {two rows write one device each for A and B} -body {
    rp::pair mxtn2 -type pfet_01v8_lvt -w 2 -nf 4 -l 0.35 -style cc2 -gate shared
    lassign [rp::write mxtn2 $::matchtest::out] mag gds spice
    list [::matchtest::written $spice] [::matchtest::drawn mxtn2]
} -result {{{{DA G S B} sky130_fd_pr__pfet_01v8_lvt {L 0.35 W 8 nf 4}} {{DB G S B} sky130_fd_pr__pfet_01v8_lvt {L 0.35 W 8 nf 4}} {{DA B B B} sky130_fd_pr__pfet_01v8_lvt {L 0.35 W 4 nf 2}} {{DB B B B} sky130_fd_pr__pfet_01v8_lvt {L 0.35 W 4 nf 2}}} {12 24000 350}}

test matched-netlist-mirror {the 1:4 mirror: diode, joined output and dummies} -body {
    rp::ccmirror mxtn3 -type pfet_01v8 -w 2 -l 1 -units 2 -ratio 4 -outputs joined
    lassign [rp::write mxtn3 $::matchtest::out] mag gds spice
    list [::matchtest::written $spice] [::matchtest::drawn mxtn3]
} -result {{{{D0 G S B} sky130_fd_pr__pfet_01v8 {L 1 W 8 nf 4}} {{DOUT G S B} sky130_fd_pr__pfet_01v8 {L 1 W 32 nf 16}} {{S B B B} sky130_fd_pr__pfet_01v8 {L 1 W 4 nf 2}}} {22 44000 1000}}

cleanupTests
