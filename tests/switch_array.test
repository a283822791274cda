# ---------------------------------------------------------------------------
# switch_array.test: switch array option limits and buses
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
package require rajprim

namespace eval ::switchtest {}

# Runs a generator that must fail and returns its message.  A cell left
# behind is an error of its own.
proc ::switchtest::refused {cell script} {
    if {![catch {uplevel 1 $script} message]} {
        error "the generator accepted it"
    }
    if {[lsearch -exact [cellname list allcells] $cell] >= 0} {
        error "cell $cell was left behind: $message"
    }
    return $message
}

# Heights of the two met2 buses and the space between them, in nm
proc ::switchtest::buses {cell} {
    set boxes [lsort -integer -index 1 [dict get [rp::geom::boxes $cell] MET2]]
    if {[llength $boxes] != 2} {
        error "$cell has [llength $boxes] met2 boxes, not two buses"
    }
    lassign $boxes s d
    list [expr {[lindex $s 3] - [lindex $s 1]}] [expr {[lindex $d 3] - [lindex $d 1]}] \
        [expr {[lindex $d 1] - [lindex $s 3]}]
}

# ---------------------------------------------------------------------------
# Wide fingers
# ---------------------------------------------------------------------------

test switch-bus-split {buses stay at 3 um until the wide spacing pays} -body {
    set out {}
    foreach {cell w} {tsw1 6.145 tsw2 6.15 tsw3 6.285 tsw4 6.29 tsw5 10} {
        rp::switch_array $cell -w $w -nf 4
        lappend out $w [::switchtest::buses $cell]
    }
    set out
} -result {6.145 {3000 3000 145} 6.15 {3000 3000 150} 6.285 {3000 3000 285} 6.29 {3005 3005 280} 10 {4860 4860 280}}

# ---------------------------------------------------------------------------
# Narrow fingers
# ---------------------------------------------------------------------------

test switch-w-under-least {a finger just too narrow for the two met2 buses} -body {
    ::switchtest::refused tsw12 {rp::switch_array tsw12 -w 0.775}
} -result {rp::switch_array: -w 0.775 um is below 0.78 um, the least that holds an S and a D bus on met2 (-straps m2)}

test switch-w-kit-legal {a width the kit allows but the buses do not} -body {
    ::switchtest::refused tsw13 {rp::switch_array tsw13 -w 0.42}
} -result {rp::switch_array: -w 0.42 um is below 0.78 um, the least that holds an S and a D bus on met2 (-straps m2)}

test switch-least {the least drawn width draws, with its ports} -body {
    dict get [rp::switch_array tsw14 -w 0.78 -nf 8] ports
} -result {D G S B}

# ---------------------------------------------------------------------------
# Option limits
# ---------------------------------------------------------------------------

test switch-w-above {a finger just over 50 um} -body {
    ::switchtest::refused tsw18 {rp::switch_array tsw18 -w 50.005}
} -result {rp::switch_array: -w 50.005 um is above the limit of 50 um}

test switch-l-above {a gate just over 20 um long} -body {
    ::switchtest::refused tsw19 {rp::switch_array tsw19 -l 20.005}
} -result {rp::switch_array: -l 20.005 um is above the limit of 20 um}

test switch-nf-above {one finger over the limit} -body {
    ::switchtest::refused tsw20 {rp::switch_array tsw20 -nf 201}
} -result {rp::switch_array: -nf 201 is above the limit of 200}

test switch-nf-at-limit {200 fingers draw as one device} -body {
    set devices [dict get [rp::switch_array tsw21 -w 1 -nf 200] devices]
    list [llength $devices] [dict get [lindex $devices 0] params]
} -result {1 {L 0.15 W 200 nf 200}}

# ---------------------------------------------------------------------------
# Latch-up reach of the body ring
# ---------------------------------------------------------------------------

test switch-latchup-refused {wide fingers in a long row take a tap rung to reach their middle} -body {
    llength [dict get [rp::switch_array tsw22 -w 50 -l 13.7 -nf 2] rungs]
} -result 1

test switch-latchup-pfet {the pfet's n-tap ring has the same reach} -body {
    list [llength [dict get [rp::switch_array tsw23 -type pfet_01v8 -w 50 -nf 64] rungs]] \
        [llength [dict get [rp::switch_array tsw24 -type pfet_01v8 -w 50 -nf 66] rungs]]
} -result {0 1}

# ---------------------------------------------------------------------------
# Native 3.3 V nfet
# ---------------------------------------------------------------------------

test switch-nvt-follower {the bias generator's follower: its model line} -body {
    rp::switch_array tsw26 -type nfet_03v3_nvt -w 5 -l 0.9 -nf 2
    lsearch -inline [split [rp::subckt tsw26 ""] \n] XMN*
} -result {XMN1 D G S B sky130_fd_pr__nfet_03v3_nvt L=0.9 W=10 nf=2}

test switch-nvt-l-below {a gate just under the thick-oxide least length} -body {
    ::switchtest::refused tsw27 {rp::switch_array tsw27 -type nfet_03v3_nvt -l 0.45}
} -result {rp::switch_array: -l 0.45 um is below the kit's minimum of 0.5 um for nfet_03v3_nvt (hvpoly.13)}

test switch-nvt-l-above {a gate just over the longest the models cover} -body {
    ::switchtest::refused tsw28 {rp::switch_array tsw28 -type nfet_03v3_nvt -l 0.905}
} -result {rp::switch_array: -l 0.905 um is above the kit's limit of 0.9 um for nfet_03v3_nvt (nfet_03v3_nvt model bins)}

test switch-latchup-nvt {the thick-oxide p-tap ring has the same reach} -body {
    llength [dict get [rp::switch_array tsw33 -type nfet_03v3_nvt -w 50 -l 0.9 -nf 24] rungs]
} -result 1

cleanupTests
