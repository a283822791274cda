# ---------------------------------------------------------------------------
# options.test: generators refuse bad options and draw nothing
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
package require rajprim

proc loaded {cell} {
    expr {[lsearch -exact [cellname list allcells] $cell] >= 0}
}

# Runs a generator that must fail; returns its message, and an error of
# its own if the cell or any of its files is left behind.
proc refused {cell script} {
    if {![catch {uplevel 1 $script} message]} {
        error "the generator accepted it"
    }
    if {[loaded $cell]} {
        error "cell $cell was left behind: $message"
    }
    foreach file [glob -nocomplain build/*/$cell.*] {
        error "file $file was left behind: $message"
    }
    return $message
}

# ---------------------------------------------------------------------------
# rp::switch_array
# ---------------------------------------------------------------------------

test options-unknown {an unknown option names the known ones} -body {
    refused to1 {rp::switch_array to1 -fingers 4}
} -match glob -result {rp::switch_array: unknown option -fingers (known: -type, -w, -l, -nf, -gate)}

test options-pairs {an option without its value} -body {
    refused to2 {rp::switch_array to2 -nf}
} -match glob -result {*options come in pairs*}

test options-type-nokit {a device type the kit lacks} -body {
    refused to3 {rp::switch_array to3 -type nokit}
} -result {rp::switch_array: -type 'nokit' is not one of: nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt, nfet_03v3_nvt}

test options-w-not-number {a width that is not a number} -body {
    refused to4 {rp::switch_array to4 -w wide}
} -result {rp::switch_array: -w 'wide' is not a length in um}

test options-w-below {a finger just under the kit's least width} -body {
    refused to5 {rp::switch_array to5 -w 0.415 -nf 2 -gate bottom}
} -result {rp::switch_array: -w 0.415 um is below the kit's minimum of 0.42 um (difftap.2)}

test options-w-at-limit {a row at the least width draws} -body {
    rp::generate test to6 {
        rp::mos -w 0.42 -nf 2 -straps m1
        rp::port D m1 0 0 260 420
    }
    dict get [lindex [rp::devices to6] 0] params
} -result {L 0.15 W 0.84 nf 2}

test options-w-off-grid {a width off the 5 nm grid} -body {
    refused to7 {rp::switch_array to7 -w 1.0025}
} -result {rp::switch_array: -w 1.0025 um is off the kit's 5 nm grid}

test options-l-below {a length just under the kit's least} -body {
    refused to8 {rp::switch_array to8 -l 0.145}
} -result {rp::switch_array: -l 0.145 um is below the kit's minimum of 0.15 um (poly.1a)}

test options-l-lvt-pfet {pfet_01v8_lvt just under its least length} -body {
    refused to9 {rp::switch_array to9 -type pfet_01v8_lvt -l 0.345}
} -result {rp::switch_array: -l 0.345 um is below the kit's minimum of 0.35 um for pfet_01v8_lvt (poly.1b)}

test options-l-lvt-pfet-at-limit {pfet_01v8_lvt at its least length draws} -body {
    llength [dict get [rp::switch_array to10 -type pfet_01v8_lvt -l 0.35 -nf 2] devices]
} -result 1

test options-nf-zero {no finger} -body {
    refused to11 {rp::switch_array to11 -nf 0}
} -result {rp::switch_array: -nf 0 is below the minimum of 1}

test options-nf-not-integer {a finger count that is not an integer} -body {
    refused to12 {rp::switch_array to12 -nf 2.5}
} -result {rp::switch_array: -nf '2.5' is not an integer}

test options-gate-side {a gate side that does not exist} -body {
    refused to13 {rp::switch_array to13 -gate left}
} -result {rp::switch_array: -gate 'left' is not one of: bottom, top, both}

test options-bus-room {a finger just too narrow for the met2 buses} -body {
    refused to14 {rp::switch_array to14 -w 0.775}
} -result {rp::switch_array: -w 0.775 um is below 0.78 um, the least that holds an S and a D bus on met2 (-straps m2)}

test options-bus-room-at-limit {a switch at the least width for its buses draws} -body {
    dict get [rp::switch_array to18 -w 0.78 -nf 2] ports
} -result {D G S B}

test options-cell-name {a cell name Magic cannot hold} -body {
    refused {to 15} {rp::switch_array {to 15}}
} -result {rp::switch_array: cell name 'to 15' must be a word of letters, digits and _}

test options-cell-exists {a generator never draws over a loaded cell} -setup {
    rp::switch_array to16 -nf 2
} -body {
    catch {rp::switch_array to16 -nf 4} message
    list $message [dict get [lindex [rp::devices to16] 0] params nf]
} -result {{rp::switch_array: cell to16 exists already} 2}

# ---------------------------------------------------------------------------
# rp::mos and a failure half-way through a cell
# ---------------------------------------------------------------------------

test options-mos-outside-cell {rp::mos with no cell being drawn} -setup {
    set rp::current ""
} -body {
    catch {rp::mos -w 1} message
    set message
} -result {rp: no cell is being drawn}

test options-mos-net-empty {an empty drain net} -body {
    refused to19 {
        rp::generate test to19 {
            rp::mos -w 1 -nf 2 -d {} -s {A B}
        }
    }
} -result {rp::mos: -d '' is not a net name (one word of letters, digits and _ [ ] < > .)}

test options-mos-net-two-words {a source net of two words} -body {
    refused to20 {
        rp::generate test to20 {
            rp::mos -w 1 -nf 2 -s {A B}
        }
    }
} -result {rp::mos: -s 'A B' is not a net name (one word of letters, digits and _ [ ] < > .)}

test options-mos-net-each {every net option is checked} -body {
    lmap option {-d -g -s -b -dummy} {
        rp::generate test to21 {
            catch {rp::mos -w 1 -nf 2 $option "x y"} message
        }
        rp::abandon to21
        set message
    }
} -result {{rp::mos: -d 'x y' is not a net name (one word of letters, digits and _ [ ] < > .)} {rp::mos: -g 'x y' is not a net name (one word of letters, digits and _ [ ] < > .)} {rp::mos: -s 'x y' is not a net name (one word of letters, digits and _ [ ] < > .)} {rp::mos: -b 'x y' is not a net name (one word of letters, digits and _ [ ] < > .)} {rp::mos: -dummy 'x y' is not a net name (one word of letters, digits and _ [ ] < > .)}}

test options-mos-net-bus {a bus bit is one word} -body {
    rp::generate test to22 {
        rp::mos -w 1 -nf 2 -d OUT\[3\] -s VSS
        rp::port D m1 0 0 260 1000
    }
    dict get [lindex [rp::devices to22] 0] pins
} -result {{OUT[3]} G VSS B}

test options-half-drawn {an error half-way leaves no cell behind} -body {
    refused to17 {
        rp::generate test to17 {
            rp::paint m1 0 0 1000 1000
            rp::stack li m5 0 0 500 500
        }
    }
} -match glob -result {rp::stack: a li to m5 stack needs 1.6 um*}

# ---------------------------------------------------------------------------
# rp::guard_ring
# ---------------------------------------------------------------------------

test options-ring-narrow {a ring narrower than met5 allows} -body {
    refused tg1 {rp::guard_ring tg1 -width 1.595}
} -result {rp::guard_ring: -width 1.595 um is below the kit's minimum of 1.6 um (m5.1)}

test options-ring-narrow-at-limit {a ring as wide as met5's minimum draws} -body {
    dict get [rp::guard_ring tg8 -width 1.6] ports
} -result {VSS}

test options-ring-inner-w-below {an inner box just under met5's spacing wide} -body {
    refused tg9 {rp::guard_ring tg9 -inner_w 1.595}
} -result {rp::guard_ring: -inner_w 1.595 um is below the kit's minimum of 1.6 um (m5.2)}

test options-ring-inner-h-below {an inner box just under met5's spacing high} -body {
    refused tg10 {rp::guard_ring tg10 -inner_h 1.595}
} -result {rp::guard_ring: -inner_h 1.595 um is below the kit's minimum of 1.6 um (m5.2)}

test options-ring-inner-small {inner sides of 1 and 1.33 um, which left a met5 hole under m5.2, are refused} -body {
    list [refused tg14 {rp::guard_ring tg14 -inner_w 1 -inner_h 1}] \
        [refused tg15 {rp::guard_ring tg15 -inner_w 20 -inner_h 1.33}]
} -result {{rp::guard_ring: -inner_w 1 um is below the kit's minimum of 1.6 um (m5.2)} {rp::guard_ring: -inner_h 1.33 um is below the kit's minimum of 1.6 um (m5.2)}}

test options-ring-inner-at-least {the least inner box draws} -body {
    dict get [rp::guard_ring tg11 -inner_w 1.6 -inner_h 1.6] ports
} -result {VSS}

test options-ring-inner-rule {the least inner side is the greatest spacing of the ring's layers, in either order} -body {
    list [rp::ringInnerMin] [rp::ringInnerMin {m5.space m1.space}] \
        [rp::ringInnerMin {m1.space m5.space}] [rp::ringInnerMin {m3.space.wide m2.space}] \
        [rp::ringInnerMin {m2.space m3.space.wide}]
} -result {{1600 m5.2} {1600 m5.2} {1600 m5.2} {400 m3.3d} {400 m3.3d}}

test options-ring-inner-w-above {an inner box just over 2000 um wide} -body {
    refused tg12 {rp::guard_ring tg12 -inner_w 2000.005}
} -result {rp::guard_ring: -inner_w 2000.005 um is above the limit of 2000 um}

test options-ring-inner-h-above {an inner box just over 2000 um high} -body {
    refused tg13 {rp::guard_ring tg13 -inner_h 2000.005}
} -result {rp::guard_ring: -inner_h 2000.005 um is above the limit of 2000 um}

test options-ring-inner-at-most {the largest inner box passes validation} -body {
    rp::options test [list {inner_w um 20 {1.6 2000}}] {-inner_w 2000}
} -result {inner_w 2000}

test options-gap-layer {a gap on a layer the ring keeps closed} -body {
    refused tg2 {rp::guard_ring tg2 -gaps {{bottom 10 1 m1}}}
} -result {rp::guard_ring: -gaps layer 'm1' is not one of: m2, m3, m4, m5}

test options-gap-side {a gap on a side that does not exist} -body {
    refused tg3 {rp::guard_ring tg3 -gaps {{middle 10 1 m2}}}
} -result {rp::guard_ring: -gaps side 'middle' is not one of: bottom, top, left, right}

test options-gap-narrow {a met5 gap just too narrow for one wire} -body {
    refused tg4 {rp::guard_ring tg4 -gaps {{top 10 4.79 m5}}}
} -result {rp::guard_ring: -gaps width 4.79 um on m5 is below 4.8 um, one wire at minimum space (m5.1, m5.2)}

test options-gap-at-limit {a met5 gap just wide enough draws} -body {
    dict get [rp::guard_ring tg5 -gaps {{top 10 4.8 m5}}] gaps
} -result {{top 7600 12400 m5}}

test options-gap-off-side {a gap that runs past the end of its side} -body {
    refused tg6 {rp::guard_ring tg6 -gaps {{right 19.6 1 m2}}}
} -result {rp::guard_ring: -gaps 'right 19.6 1 m2' does not lie on the right side, which is 20.0 um long}

test options-gap-not-number {a gap position that is not a number} -body {
    refused tg14 {rp::guard_ring tg14 -gaps {{bottom middle 1.0 m2}}}
} -result {rp::guard_ring: -gaps 'bottom middle 1.0 m2': 'middle' is not a length in um}

test options-gap-off-grid {a gap position off the 5 nm grid} -body {
    refused tg15 {rp::guard_ring tg15 -gaps {{bottom 10.0025 1.0 m2}}}
} -result {rp::guard_ring: -gaps 'bottom 10.0025 1.0 m2' is off the kit's 5 nm grid}

test options-gap-no-layer {a gap that names no layer} -body {
    refused tg16 {rp::guard_ring tg16 -gaps {{bottom 10 1.0 {}}}}
} -result {rp::guard_ring: -gaps 'bottom 10 1.0 {}' names no layer}

test options-gap-odd-width {a gap width of an odd number of grid steps} -body {
    refused tg17 {rp::guard_ring tg17 -gaps {{bottom 10 0.425 m2}}}
} -result {rp::guard_ring: -gaps width 0.425 um is not a multiple of 0.01 um, so the gap cannot be centred on the kit's 5 nm grid}

test options-gap-even-width {a gap one grid step wider draws, centred} -body {
    dict get [rp::guard_ring tg18 -gaps {{bottom 10 0.43 m2}}] gaps
} -result {{bottom 9785 10215 m2}}

test options-gap-strip {two gaps that leave a strip under met2's width} -body {
    refused tg19 {rp::guard_ring tg19 -gaps {{bottom 10 0.42 m2} {bottom 10.47 0.42 m2}}}
} -result {rp::guard_ring: -gaps leave a strip of m2 0.05 um long on the bottom side at 10.21 um, under the minimum width of 0.14 um (m2.1)}

test options-gap-strip-order {the same gaps given in the other order} -body {
    refused tg20 {rp::guard_ring tg20 -gaps {{bottom 10.47 0.42 m2} {bottom 10 0.42 m2}}}
} -result {rp::guard_ring: -gaps leave a strip of m2 0.05 um long on the bottom side at 10.21 um, under the minimum width of 0.14 um (m2.1)}

test options-gap-strip-no-via {a strip too short for a via1 area floats} -body {
    refused tg27 {rp::guard_ring tg27 -gaps {{bottom 10 0.42 m2} {bottom 10.73 0.42 m2}}}
} -result {rp::guard_ring: -gaps leave a piece of m2 on the bottom side from 10.21 to 10.52 um that no via joins to the ring}

test options-gap-strip-at-limit {a strip that just holds a via1 area draws} -body {
    dict get [rp::guard_ring tg21 -gaps {{bottom 10 0.42 m2} {bottom 10.74 0.42 m2}}] gaps
} -result {{bottom 9790 10210 m2} {bottom 10530 10950 m2}}

test options-gap-corner-island {gaps on both sides of a corner leave a small met5 island} -body {
    refused tg22 {rp::guard_ring tg22 -gaps {{left 2.4 4.8 m5} {bottom 2.4 4.8 m5}}}
} -result {rp::guard_ring: -gaps leave a piece of m5 of 2.89 um2 on the bottom side from -1.7 to 0.0 um, under the minimum area of 4.0 um2 (m5.4)}

test options-gap-corner-island-order {the corner gaps in the other order} -body {
    refused tg23 {rp::guard_ring tg23 -gaps {{bottom 2.4 4.8 m5} {left 2.4 4.8 m5}}}
} -result {rp::guard_ring: -gaps leave a piece of m5 of 2.89 um2 on the bottom side from -1.7 to 0.0 um, under the minimum area of 4.0 um2 (m5.4)}

test options-gap-corner-under {a corner piece just under met5's area} -body {
    refused tg26 {rp::guard_ring tg26 -gaps {{left 2.4 4.8 m5} {bottom 3.05 4.8 m5}}}
} -result {rp::guard_ring: -gaps leave a piece of m5 of 3.995 um2 on the bottom side from -1.7 to 0.65 um, under the minimum area of 4.0 um2 (m5.4)}

test options-gap-corner-at-limit {a corner piece just over met5's area draws} -body {
    dict get [rp::guard_ring tg24 -gaps {{left 2.4 4.8 m5} {bottom 3.06 4.8 m5}}] gaps
} -result {{left 0 4800 m5} {bottom 660 5460 m5}}

test options-gap-floating {a met3 piece with no room for a via above or below} -body {
    refused tg25 {rp::guard_ring tg25 -gaps {{bottom 9.55 2.1 m2} {bottom 8.95 0.9 m3} {bottom 10.15 0.9 m3}}}
} -result {rp::guard_ring: -gaps leave a piece of m3 on the bottom side from 9.4 to 9.7 um that no via joins to the ring}

test options-gap-garbled {a gap entry with a field missing} -body {
    refused tg7 {rp::guard_ring tg7 -gaps {{bottom 10 m2}}}
} -result {rp::guard_ring: -gaps entry 'bottom 10 m2' is not {side position width layers}}

# ---------------------------------------------------------------------------
# rp::write
# ---------------------------------------------------------------------------

test options-write-unknown {writing a cell no generator drew} -body {
    catch {rp::write nosuchcell build/tests/write} message
    list $message [glob -nocomplain build/tests/write/*/nosuchcell.*]
} -result {{rp::write: cell nosuchcell was not drawn by a generator in this session} {}}

cleanupTests
