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
} -result {rp::switch_array: -type 'nokit' is not one of: nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt}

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
    list $message [llength [dict get [lindex [rp::devices to16] 0] params]]
} -result {{rp::switch_array: cell to16 exists already} 6}

# ---------------------------------------------------------------------------
# rp::mos and a failure half-way through a cell
# ---------------------------------------------------------------------------

test options-mos-outside-cell {rp::mos with no cell being drawn} -setup {
    set rp::current ""
} -body {
    catch {rp::mos -w 1} message
    set message
} -result {rp: no cell is being drawn}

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
    refused tg1 {rp::guard_ring tg1 -width 1.695}
} -result {rp::guard_ring: -width 1.695 um is below the kit's minimum of 1.7 um (m5.1)}

test options-gap-layer {a gap on a layer the ring keeps closed} -body {
    refused tg2 {rp::guard_ring tg2 -gaps {{bottom 10 1 m1}}}
} -result {rp::guard_ring: -gaps layer 'm1' is not one of: m2, m3, m4, m5}

test options-gap-side {a gap on a side that does not exist} -body {
    refused tg3 {rp::guard_ring tg3 -gaps {{middle 10 1 m2}}}
} -result {rp::guard_ring: -gaps side 'middle' is not one of: bottom, top, left, right}

test options-gap-narrow {a met5 gap just too narrow for one wire} -body {
    refused tg4 {rp::guard_ring tg4 -gaps {{top 10 4.795 m5}}}
} -result {rp::guard_ring: -gaps width 4.795 um on m5 is below 4.8 um, one wire at minimum space (m5.1, m5.2)}

test options-gap-at-limit {a met5 gap just wide enough draws} -body {
    dict get [rp::guard_ring tg5 -gaps {{top 10 4.8 m5}}] gaps
} -result {{top 7600 12400 m5}}

test options-gap-off-side {a gap that runs past the end of its side} -body {
    refused tg6 {rp::guard_ring tg6 -gaps {{right 19.6 1 m2}}}
} -result {rp::guard_ring: -gaps 'right 19.6 1 m2' does not lie on the right side, which is 20.0 um long}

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
