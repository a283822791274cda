# ---------------------------------------------------------------------------
# device_screen.test: every cell transistor size solves at all corners
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [pwd] tools corners.tcl]
source [file join [pwd] tools screen.tcl]

namespace eval ::screentest {
    variable limits [file join signoff rajprim.corners-release.toml]
    variable runs   [file join build tests screen]
    # {ok dict} or {error message}, filled once
    variable sweep  {}
    variable forms  {}
    variable sizeError ""
    # cases' scratch, kept out of the global namespace
    variable good; variable bad; variable size; variable corners
    variable verdicts; variable id; variable path; variable lines
    variable pattern; variable form
}

# Every form of every size the cells use
proc ::screentest::cellForms {} {
    set files [lsort [glob -nocomplain [file join cells *.spice]]]
    if {![llength $files]} {
        error "no netlists in cells/"
    }
    # one case per form, first use kept
    set forms [dict create]
    foreach size [rp::screen::sizes $files] {
        foreach form [rp::screen::forms $size] {
            set id [rp::screen::id $form]
            if {![dict exists $forms $id]} {
                dict set forms $id $form
            }
        }
    }
    return [dict values $forms]
}

# A corner of the specification by name
proc ::screentest::corner {name} {
    variable limits
    foreach corner [rp::spec::corners $limits] {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "$limits: no corner $name"
}

# The corner runs, done once for all cases
proc ::screentest::verdicts {} {
    variable sweep
    variable forms
    variable limits
    variable runs
    if {![llength $sweep]} {
        # Magic's Tcl has no clock command
        set start [::tcl::clock::milliseconds]
        set code [catch {
            rp::screen::sweep [rp::spec::corners $limits] $forms [file join $runs cells]
        } result]
        set seconds [format %.1f [expr {([::tcl::clock::milliseconds] - $start) / 1000.0}]]
        set sweep [list [expr {$code ? "error" : "ok"}] $result]
        puts "device screen: [llength $forms] size forms, $seconds s, runs in $runs/cells"
    }
    lassign $sweep status result
    if {$status ne "ok"} {
        error $result
    }
    return $result
}

# "corner: reason" for each corner where ID fails; "" when all solve
proc ::screentest::failures {id} {
    set out {}
    dict for {corner verdicts} [verdicts] {
        if {![dict exists $verdicts $id]} {
            lappend out "$corner: not screened"
        } elseif {[dict get $verdicts $id] ne "ok"} {
            lappend out "$corner: [dict get $verdicts $id]"
        }
    }
    return [join $out \n]
}

proc ::screentest::size {model w l nf} {
    return [dict create model $model w $w l $l nf $nf from device_screen.test]
}

# ---------------------------------------------------------------------------
# The cells' sizes, both forms, at every corner
# ---------------------------------------------------------------------------

if {[catch {::screentest::cellForms} ::screentest::forms]} {
    set ::screentest::sizeError $::screentest::forms
    set ::screentest::forms {}
}

test screen-sizes {the cells give kit sizes to screen} -body {
    if {$::screentest::sizeError ne ""} {
        error $::screentest::sizeError
    }
    expr {[llength $::screentest::forms] > 0}
} -result 1

test screen-corners {the screen covers the specification's seven corners} -body {
    dict keys [::screentest::verdicts]
} -result {tt tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot}

namespace eval ::screentest {
    foreach form $forms {
        set id [rp::screen::id $form]
        test screen-$id "$id ([dict get $form form], [dict get $form from]) solves at every corner" \
            -body [list ::screentest::failures $id] -result {}
    }
}

# ---------------------------------------------------------------------------
# The screen itself
# ---------------------------------------------------------------------------

# cases' variables stay in the namespace
namespace eval ::screentest {

test screen-self-good {a good size passes at one corner} -body {
    set good [::screentest::size sky130_fd_pr__nfet_01v8 1 0.15 1]
    rp::screen::run [::screentest::corner tt] [list $good] \
        [file join $runs self good]
} -result {nfet_01v8-w1-l0.15-nf1 ok}

# 0.21 um fingers lie below the kit's bins
test screen-self-bad {a known-bad size fails, its neighbour passes} -body {
    set good [::screentest::size sky130_fd_pr__nfet_01v8 1 0.15 1]
    set bad [::screentest::size sky130_fd_pr__nfet_01v8_lvt 0.42 0.15 2]
    set verdicts [rp::screen::run [::screentest::corner ff_hot] [list $good $bad] \
        [file join $runs self bad]]
    list [dict get $verdicts nfet_01v8-w1-l0.15-nf1] \
        [regexp {could not find a valid modelname} [dict get $verdicts nfet_01v8_lvt-w0.42-l0.15-nf2]]
} -result {ok 1}

# with the kit's parameter checks on, Pclm goes negative at ff only
test screen-self-pclm {the parameter check fails a size at ff, not at tt} -body {
    set size [::screentest::size sky130_fd_pr__pfet_01v8 0.54 7.9 1]
    set corners [list [::screentest::corner tt] [::screentest::corner ff_hot]]
    set verdicts [rp::screen::sweep $corners [list $size] \
        [file join $runs self pclm] -modcheck 1]
    set id [rp::screen::id $size]
    list [dict get $verdicts tt $id] \
        [regexp {Fatal: Pclm = \S+ is not positive} [dict get $verdicts ff_hot $id]]
} -result {ok 1}

test screen-self-nokit {a made-up model fails} -body {
    set size [::screentest::size nokit 1 0.15 1]
    set verdicts [rp::screen::run [::screentest::corner tt] [list $size] \
        [file join $runs self nokit]]
    regexp {unknown subckt} [dict get $verdicts nokit-w1-l0.15-nf1]
} -result 1

test screen-self-no-ngspice {no ngspice on PATH is an error, not a pass} -setup {
    set path $::env(PATH)
    set ::env(PATH) ""
} -body {
    rp::screen::run [::screentest::corner tt] \
        [list [::screentest::size sky130_fd_pr__nfet_01v8 1 0.15 1]] \
        [file join $runs self nongspice]
} -cleanup {
    set ::env(PATH) $path
} -returnCodes error -result {rp::screen: ngspice is not on PATH: the screen cannot run}

test screen-self-no-timeout {no timeout on PATH is an error, not an unguarded run} -setup {
    set path $::env(PATH)
    set dir [file normalize [file join $runs self notimeout-bin]]
    file delete -force $dir
    file mkdir $dir
    file link -symbolic [file join $dir ngspice] [rp::screen::Program ngspice]
    set ::env(PATH) $dir
} -body {
    rp::screen::run [::screentest::corner tt] \
        [list [::screentest::size sky130_fd_pr__nfet_01v8 1 0.15 1]] \
        [file join $runs self notimeout]
} -cleanup {
    set ::env(PATH) $path
} -returnCodes error -result {rp::screen: timeout is not on PATH: the screen cannot run}

test screen-self-option {an unknown option is refused} -body {
    rp::screen::run [::screentest::corner tt] {} build -threads 4
} -returnCodes error -result {rp::screen::run: unknown option -threads (known: -modcheck, -ngspice, -workers, -lib)}

test screen-self-program-word {a program name with a space is refused} -body {
    rp::screen::run [::screentest::corner tt] {} build -ngspice {ng spice}
} -returnCodes error -result {rp::screen::run: -ngspice 'ng spice' is not a word (letters, digits and _ . / + -)}

# ---------------------------------------------------------------------------
# Judging ngspice's output
# ---------------------------------------------------------------------------

variable goodLog "screen-init 1\ni(vs1) = 3.906016e-03\ni(vs2) = -1.2e-05\n"

test screen-judge-good {two currents, one thread} -body {
    rp::screen::judge $goodLog 0 2
} -result {ok ok}

test screen-judge-status {a non-zero exit fails every size} -body {
    rp::screen::judge $goodLog 1 2
} -result {{ngspice exited with status 1} {ngspice exited with status 1}}

test screen-judge-timestep {timestep too small fails} -body {
    rp::screen::judge "$goodLog\ndoAnalyses: TRAN:  Timestep too small\n" 0 1
} -result {{doAnalyses: TRAN:  Timestep too small}}

test screen-judge-missing {a missing current fails its size} -body {
    rp::screen::judge "screen-init 1\ni(vs1) = 1e-3\n" 0 2
} -result {ok {no current printed for device 2}}

test screen-judge-nan {a non-finite current fails} -body {
    rp::screen::judge "screen-init 1\ni(vs1) = nan\n" 0 1
} -result {{unparsed current line: i(vs1) = nan}}

test screen-judge-zero {a zero current is no solution} -body {
    rp::screen::judge "screen-init 1\ni(vs1) = 0.000000e+00\n" 0 1
} -result {{current of device 1 is 0.000000e+00 A, outside 1e-9 to 1.0 A for a device that is on}}

test screen-judge-absurd {a current of 1e30 A is no solution} -body {
    rp::screen::judge "screen-init 1\ni(vs1) = -1e30\n" 0 1
} -result {{current of device 1 is -1e30 A, outside 1e-9 to 1.0 A for a device that is on}}

test screen-judge-bounds {just inside and just past each bound, either sign} -body {
    lmap value {1.01e-9 -1.01e-9 0.99e-9 -0.99 1.01 -1.01} {
        expr {[rp::screen::judge "screen-init 1\ni(vs1) = $value\n" 0 1] eq "ok"}
    }
} -result {1 1 0 1 0 0}

test screen-judge-init {a run without the screen's .spiceinit fails} -body {
    rp::screen::judge "i(vs1) = 1e-3\n" 0 1
} -result {{ngspice did not run on one thread from the screen's .spiceinit}}

# ---------------------------------------------------------------------------
# Sizes, forms and models
# ---------------------------------------------------------------------------

test screen-sizes-mixed {any order and case, + lines, repeats once} -body {
    lmap size [rp::screen::sizes [list [file join tests cases cell_mixed.spice]]] {
        list [rp::screen::id $size] [dict get $size from]
    }
} -result {{nfet_01v8-w8-l0.15-nf4 tests/cases/cell_mixed.spice:7} {pfet_01v8-w3-l0.5-nf1 tests/cases/cell_mixed.spice:8} {nfet_01v8_lvt-w1-l0.18-nf1 tests/cases/cell_mixed.spice:12}}

test screen-sizes-no-w {a kit device without W} -body {
    rp::screen::sizes [list [file join tests cases cell_no_w.spice]]
} -returnCodes error -result {tests/cases/cell_no_w.spice:6: XM1: sky130_fd_pr__nfet_01v8 has no W}

test screen-sizes-bad-l {a kit device with a non-numeric L} -body {
    rp::screen::sizes [list [file join tests cases cell_bad_l.spice]]
} -returnCodes error -result {tests/cases/cell_bad_l.spice:6: XM1: L={lsw} is not a positive number}

test screen-sizes-bad-nf {a kit device with half a finger} -body {
    rp::screen::sizes [list [file join tests cases cell_bad_nf.spice]]
} -returnCodes error -result {tests/cases/cell_bad_nf.spice:6: XM1: nf=2.5 is not a whole number of fingers}

test screen-sizes-missing {a missing netlist} -body {
    rp::screen::sizes [list [file join tests cases cell_missing.spice]]
} -returnCodes error -result {tests/cases/cell_missing.spice: no such netlist}

test screen-forms {schematic and per-finger forms} -body {
    lmap form [rp::screen::forms [::screentest::size sky130_fd_pr__nfet_01v8 20 0.15 8]] {
        list [dict get $form form] [rp::screen::id $form]
    }
} -result {{schematic nfet_01v8-w20-l0.15-nf8} {per-finger nfet_01v8-w2.5-l0.15-nf1}}

test screen-forms-one-finger {one finger has one form} -body {
    llength [rp::screen::forms [::screentest::size sky130_fd_pr__pfet_01v8 3 0.5 1]]
} -result 1

test screen-models-ss_cold {ss transistors with high passives} -body {
    set lines [rp::screen::models [::screentest::corner ss_cold]]
    lmap pattern {*/parameters_fet_ss.spice */parameters_res_high.spice */parameters_cap_high.spice
                  */res_high__cap_high.spice */res_high__cap_high__lin.spice *_nom.spice *typical*} {
        llength [lsearch -all -glob $lines ".include $pattern"]
    }
} -result {1 1 1 1 1 0 0}

test screen-models-tt {tt keeps the typical passives} -body {
    set lines [rp::screen::models [::screentest::corner tt]]
    lmap pattern {*/parameters_fet_tt.spice */parameters_res_nom.spice */res_typical__cap_typical.spice} {
        llength [lsearch -all -glob $lines ".include $pattern"]
    }
} -result {1 1 1}

test screen-models-no-section {a library without the process section} -body {
    rp::screen::models [::screentest::corner ff_hot] -lib [file join tests cases models_no_ff.spice]
} -returnCodes error -result {tests/cases/models_no_ff.spice: no section ff}

}

cleanupTests
