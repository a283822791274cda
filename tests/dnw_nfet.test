# ---------------------------------------------------------------------------
# dnw_nfet.test: nfet in an isolated p-well
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
package require rajprim

namespace eval ::dnwtest {
    variable out build/tests/dnw
}

proc ::dnwtest::refused {cell script} {
    if {![catch {uplevel 1 $script} message]} {
        error "the generator accepted it"
    }
    if {[lsearch -exact [cellname list allcells] $cell] >= 0} {
        error "cell $cell was left behind: $message"
    }
    return $message
}

# Holes in a tap ring, given by its outer box, on each layer named
proc ::dnwtest::holes {cell ring layers} {
    set boxes [rp::geom::boxes $cell]
    set width [rp::tapWidth]
    lassign $ring x0 y0 x1 y1
    set out {}
    foreach layer $layers {
        if {![dict exists $boxes $layer]} {
            lappend out $layer missing
            continue
        }
        lappend out $layer [rp::geom::ringHoles [dict get $boxes $layer] \
            [expr {$x0 + $width}] [expr {$y0 + $width}] [expr {$x1 - $width}] \
            [expr {$y1 - $width}] $width]
    }
    return $out
}

# ---------------------------------------------------------------------------
# Options
# ---------------------------------------------------------------------------

test dnw-unknown {an unknown option names the known ones} -body {
    ::dnwtest::refused dw1 {rp::dnw_nfet dw1 -well 2}
} -result {rp::dnw_nfet: unknown option -well (known: -type, -w, -l, -nf, -gate)}

test dnw-nokit {a device type the kit lacks} -body {
    ::dnwtest::refused dw2 {rp::dnw_nfet dw2 -type nokit}
} -result {rp::dnw_nfet: -type 'nokit' is not one of: nfet_01v8, nfet_01v8_lvt}

test dnw-pfet {a pfet has no isolated p-well} -body {
    ::dnwtest::refused dw3 {rp::dnw_nfet dw3 -type pfet_01v8}
} -result {rp::dnw_nfet: -type 'pfet_01v8' is not one of: nfet_01v8, nfet_01v8_lvt}

test dnw-w-below {a finger just too narrow for the two met2 buses} -body {
    ::dnwtest::refused dw4 {rp::dnw_nfet dw4 -w 0.775}
} -result {rp::dnw_nfet: -w 0.775 um is below 0.78 um, the least that holds an S and a D bus on met2 (-straps m2)}

test dnw-l-below {a gate just under the kit's least length} -body {
    ::dnwtest::refused dw5 {rp::dnw_nfet dw5 -l 0.145}
} -result {rp::dnw_nfet: -l 0.145 um is below the kit's minimum of 0.15 um (poly.1a)}

test dnw-nf-below {no fingers} -body {
    ::dnwtest::refused dw6 {rp::dnw_nfet dw6 -nf 0}
} -result {rp::dnw_nfet: -nf 0 is below the minimum of 1}

test dnw-latchup {a row beyond the p-well ring's reach takes a tap rung} -body {
    set result [rp::dnw_nfet dw7 -w 50 -l 13.7 -nf 2]
    list [llength [dict get $result rungs]] \
        [::dnwtest::holes dw7 [dict get $result ring] {TAP LI MET1}]
} -result {1 {TAP {} LI {} MET1 {}}}

# ---------------------------------------------------------------------------
# Geometry
# ---------------------------------------------------------------------------

test dnw-rings-closed {the p-well and n-well tap rings are closed on tap, li and met1} -body {
    set result [rp::dnw_nfet dw12 -w 2.5 -nf 4]
    list [::dnwtest::holes dw12 [dict get $result ring] {TAP LI MET1}] \
        [::dnwtest::holes dw12 [dict get $result well] {TAP LI MET1}]
} -result {{TAP {} LI {} MET1 {}} {TAP {} LI {} MET1 {}}}

test dnw-ring-cut {a cut in the p-well tap ring is found} -body {
    set result [rp::dnw_nfet dw13 -w 2.5 -nf 4]
    lassign [dict get $result ring] x0 y0 x1 y1
    load dw13
    rp::erase psubdiff [expr {$x0 + 1000}] $y0 [expr {$x0 + 1500}] [expr {$y0 + [rp::tapWidth]}]
    rp::erase psc [expr {$x0 + 1000}] $y0 [expr {$x0 + 1500}] [expr {$y0 + [rp::tapWidth]}]
    lmap hole [lindex [::dnwtest::holes dw13 [dict get $result ring] TAP] 1] {
        lassign $hole side a b
        list $side [expr {$a - $x0}] [expr {$b - $x0}]
    }
} -result {{bottom 1000 1500}}

test dnw-wells {the deep n-well lies under the n-well ring's edge by the kit's margins} -body {
    set result [rp::dnw_nfet dw14 -w 2.5 -nf 4]
    set boxes [rp::geom::boxes dw14]
    set well [lindex [dict get $boxes DNWELL] 0]
    set ring [dict get $result ring]
    # outer n-well edge, deep n-well edge and inner n-well edge from the ring
    set nwell [dict get $boxes NWELL]
    set xs [lsort -integer -unique [lmap box $nwell {lindex $box 0}]]
    list [llength [dict get $boxes DNWELL]] \
        [expr {[lindex $well 0] - [lindex $xs 0]}] \
        [expr {[lindex $ring 0] - [lindex $well 0]}]
} -result {1 400 1160}

# Magic kept a deleted cell in its background DRC queue, and a later check
# read freed memory, so a refusal must leave no cell behind.
test dnw-after-refusals {refusals with background DRC on leave no cell and keep DRC on} -body {
    drc on
    for {set i 0} {$i < 40} {incr i} {
        catch {rp::dnw_nfet dwr$i -w 0.775 -nf 2}
        catch {rp::generate test dwq$i {rp::mos -w 2 -nf 4; error refused}}
    }
    set left [lsearch -all -inline -regexp [cellname list allcells] {^dw[rq][0-9]+$}]
    set ports [dict get [rp::dnw_nfet dw16 -w 2.5 -nf 4] ports]
    list [drc status] $left $ports [drc status]
} -result {1 {} {D G S PW NW} 1}

# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

test dnw-netlist {the nfet's body is the p-well; the deep n-well is a port of its own} -body {
    rp::dnw_nfet dw15 -w 2.5 -nf 4 -l 0.15
    lassign [rp::write dw15 $::dnwtest::out] mag gds spice
    set in [open $spice]
    set text [read $in]
    close $in
    lrange [split [string trim $text] \n] 3 end
} -result {{.subckt dw15 D G S PW NW} {XMN1 D G S PW sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=4} .ends}

cleanupTests
