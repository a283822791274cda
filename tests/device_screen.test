# ---------------------------------------------------------------------------
# device_screen.test: every cell device size solves at all corners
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
    variable pattern; variable form; variable corner; variable dir
    variable text; variable files; variable kit; variable width
    variable head; variable delta; variable body; variable area
    variable perimeter; variable capacitance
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
    return [dict create kind fet model $model w $w l $l nf $nf from device_screen.test]
}

# A passive size: KIND res or cap, then its w and l as the netlist gives them
proc ::screentest::passive {kind model args} {
    return [dict create kind $kind model $model {*}$args from device_screen.test]
}

proc ::screentest::readFile {file} {
    set in [open $file r]
    try {
        return [read $in]
    } finally {
        close $in
    }
}

# The screen's current of size 1 in run folder DIR against a hand value;
# "within 2 %" or both figures
proc ::screentest::compare {dir hand} {
    set current [dict get [rp::screen::currents [readFile [file join $dir ngspice.log]]] 1]
    set ratio [expr {abs($current) / $hand}]
    puts [format "device screen: %s: screen %.6g A, hand %.6g A, ratio %.5f" \
        [file tail $dir] $current $hand $ratio]
    if {abs($ratio - 1) <= 0.02} {
        return "within 2 %"
    }
    return [format "screen %.6g A, hand %.6g A" $current $hand]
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

test screen-self-passives {a resistor and a capacitor share a deck with a transistor} -body {
    set good [::screentest::size sky130_fd_pr__nfet_01v8 1 0.15 1]
    rp::screen::run [::screentest::corner ss_cold] [list $good \
        [::screentest::passive res sky130_fd_pr__res_high_po_0p69 l 9.5] \
        [::screentest::passive cap sky130_fd_pr__cap_mim_m3_1 w 22.2 l 22.2]] \
        [file join $runs self passives]
} -result {nfet_01v8-w1-l0.15-nf1 ok res_high_po_0p69-l9.5 ok cap_mim_m3_1-w22.2-l22.2 ok}

test screen-self-nokit-cap {a made-up capacitor model fails, its neighbour passes} -body {
    set good [::screentest::passive res sky130_fd_pr__res_high_po_0p69 l 9.5]
    set bad [::screentest::passive cap nokit w 22.2 l 22.2]
    set verdicts [rp::screen::run [::screentest::corner tt] [list $good $bad] \
        [file join $runs self nokit-cap]]
    list [dict get $verdicts res_high_po_0p69-l9.5] \
        [regexp {unknown subckt} [dict get $verdicts nokit-w22.2-l22.2]]
} -result {ok 1}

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

test screen-judge-ac-good {an operating-point current and an AC magnitude} -body {
    rp::screen::judge "screen-init 1\ni(vs1) = 2.400016e-04\nmag(i(vs2)) = 6.277185e-06\n" 0 2
} -result {ok ok}

test screen-judge-ac-missing {a missing AC magnitude fails its size} -body {
    rp::screen::judge "screen-init 1\ni(vs1) = 2.4e-04\n" 0 2
} -result {ok {no current printed for device 2}}

test screen-judge-ac-unparsed {a non-finite AC magnitude fails} -body {
    rp::screen::judge "screen-init 1\nmag(i(vs1)) = nan\n" 0 1
} -result {{unparsed current line: mag(i(vs1)) = nan}}

test screen-judge-ac-sign {a magnitude with a sign is not ngspice's} -body {
    rp::screen::judge "screen-init 1\nmag(i(vs1)) = -6.3e-06\n" 0 1
} -result {{unparsed current line: mag(i(vs1)) = -6.3e-06}}

test screen-judge-ac-zero {a capacitor that gives zero fails} -body {
    rp::screen::judge "screen-init 1\nmag(i(vs1)) = 0.000000e+00\n" 0 1
} -result {{AC current of device 1 is 0.000000e+00 A, outside 1e-9 to 1.0 A}}

test screen-judge-ac-bounds {just inside and just past each bound} -body {
    lmap value {1.01e-9 0.99e-9 0.99 1.01} {
        expr {[rp::screen::judge "screen-init 1\nmag(i(vs1)) = $value\n" 0 1] eq "ok"}
    }
} -result {1 0 1 0}

test screen-judge-ac-twice {an operating-point and an AC line for one device} -body {
    rp::screen::judge "screen-init 1\ni(vs1) = 1e-3\nmag(i(vs1)) = 1e-3\n" 0 1
} -result {{current of vs1 printed twice}}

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

test screen-sizes-passives {resistors without W and capacitors, repeats once} -body {
    lmap size [rp::screen::sizes [list [file join tests cases cell_passives.spice]]] {
        list [rp::screen::id $size] [dict get $size kind] [dict get $size from]
    }
} -result {{res_high_po_0p69-l9.5 res tests/cases/cell_passives.spice:7} {cap_mim_m3_1-w22.2-l22.2 cap tests/cases/cell_passives.spice:10} {cap_mim_m3_2-w10-l5 cap tests/cases/cell_passives.spice:12}}

test screen-sizes-shape {a transistor keeps its keys, a passive has its kit's} -body {
    set files [list [file join tests cases cell_mixed.spice] [file join tests cases cell_passives.spice]]
    lmap size [lrange [rp::screen::sizes $files] 2 4] {
        dict keys $size
    }
} -result {{kind model w l nf from} {kind model l from} {kind model w l from}}

test screen-sizes-res-terminals {a resistor without its body terminal} -body {
    rp::screen::sizes [list [file join tests cases cell_res_terminals.spice]]
} -returnCodes error -result {tests/cases/cell_res_terminals.spice:6: XR1: sky130_fd_pr__res_high_po_0p69 takes 3 terminals (r0 r1 sub), not 2}

test screen-sizes-res-w {a width on a resistor whose model fixes it} -body {
    rp::screen::sizes [list [file join tests cases cell_res_w.spice]]
} -returnCodes error -result {tests/cases/cell_res_w.spice:6: XR1: W is not a parameter of sky130_fd_pr__res_high_po_0p69 (the kit's: mult, l)}

test screen-sizes-res-width {a resistor width the kit does not model} -body {
    rp::screen::sizes [list [file join tests cases cell_res_width.spice]]
} -returnCodes error -result {tests/cases/cell_res_width.spice:6: XR1: sky130_fd_pr__res_high_po_0p42 is not a subcircuit of the kit's tt models}

test screen-sizes-cap-garbled {a capacitor length without its =} -body {
    rp::screen::sizes [list [file join tests cases cell_cap_garbled.spice]]
} -returnCodes error -result {tests/cases/cell_cap_garbled.spice:6: XC1: garbled parameter 'L22.2'}

test screen-sizes-cap-stray {a garbled word between a capacitor model and its parameters} -body {
    rp::screen::sizes [list [file join tests cases cell_cap_stray.spice]]
} -returnCodes error -result {tests/cases/cell_cap_stray.spice:6: XC1: sky130_fd_pr__cap_mim_m3_1 is followed by 'W22.2', not by parameters}

test screen-kit {the kit's passive terminals and parameters} -body {
    set kit [rp::screen::kit]
    lmap model {sky130_fd_pr__res_high_po_0p69 sky130_fd_pr__res_high_po sky130_fd_pr__cap_mim_m3_1 sky130_fd_pr__cap_mim_m3_2} {
        dict get $kit $model
    }
} -result {{terminals {r0 r1 sub} params {mult l}} {terminals {r0 r1 b} params {mult w l}} {terminals {c0 c1} params {mult w l}} {terminals {c0 c1} params {mult w l}}}

test screen-kit-none {a library whose tt section defines no passive} -body {
    rp::screen::kit -lib [file join tests cases models_no_ff.spice]
} -returnCodes error -result {tests/cases/models_no_ff.spice: section tt defines none of the screen's passives}

test screen-kit-missing-include {a library that includes a missing file} -body {
    rp::screen::kit -lib [file join tests cases models_missing_include.spice]
} -returnCodes error -match glob -result {tests/cases/models_missing_include.spice: section tt includes */tests/cases/models_missing.spice, which is missing}

test screen-forms {schematic and per-finger forms} -body {
    lmap form [rp::screen::forms [::screentest::size sky130_fd_pr__nfet_01v8 20 0.15 8]] {
        list [dict get $form form] [rp::screen::id $form]
    }
} -result {{schematic nfet_01v8-w20-l0.15-nf8} {per-finger nfet_01v8-w2.5-l0.15-nf1}}

test screen-forms-one-finger {one finger has one form} -body {
    llength [rp::screen::forms [::screentest::size sky130_fd_pr__pfet_01v8 3 0.5 1]]
} -result 1

test screen-forms-passive {a resistor and a capacitor have the schematic form only} -body {
    lmap size [list [::screentest::passive res sky130_fd_pr__res_high_po_0p69 l 9.5] \
                    [::screentest::passive cap sky130_fd_pr__cap_mim_m3_1 w 22.2 l 22.2]] {
        lmap form [rp::screen::forms $size] {
            list [dict get $form form] [rp::screen::id $form]
        }
    }
} -result {{{schematic res_high_po_0p69-l9.5}} {{schematic cap_mim_m3_1-w22.2-l22.2}}}

test screen-forms-no-kind {a size without its kind is refused} -body {
    rp::screen::forms {model sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf 1}
} -returnCodes error -result {rp::screen::forms: size has no kind: model sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf 1}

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

# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

test screen-deck-passives {a resistor across vdd, a capacitor on the AC source after the .op} -body {
    set text [rp::screen::deck [::screentest::corner tt] [list \
        [::screentest::passive res sky130_fd_pr__res_high_po_0p69 l 9.5] \
        [::screentest::passive cap sky130_fd_pr__cap_mim_m3_1 w 22.2 l 22.2]]]
    set lines [split $text \n]
    list {*}[lmap line {
        {xd1 r1 0 0 sky130_fd_pr__res_high_po_0p69 L=9.5} {vs1 vdd r1 0}
        {xd2 c2 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2} {vs2 ac c2 0}
        {vac ac 0 dc 0 ac 1} {print i(vs1)} {ac lin 1 1e6 1e6} {print mag(i(vs2))} {print i(vs2)}
    } {
        expr {$line in $lines}
    }] [expr {[lsearch -exact $lines op] < [lsearch -exact $lines {ac lin 1 1e6 1e6}]}]
} -result {1 1 1 1 1 1 1 1 0 1}

test screen-deck-no-ac {a deck without capacitors has no AC source or analysis} -body {
    set text [rp::screen::deck [::screentest::corner tt] \
        [list [::screentest::size sky130_fd_pr__nfet_01v8 1 0.15 1]]]
    list [regexp -line {^vac } $text] [regexp -line {^ac } $text]
} -result {0 0}

# ---------------------------------------------------------------------------
# Hand calculations
# ---------------------------------------------------------------------------

# The kit's res_high_po (continuous/models_resistors.spice) at tt with the
# nominal parameters (continuous/parameters_res_nom.spice): a body of
# 325 ohm/sq, l + 0.247 um long and w - 0.001 um wide, whose tc1 0.514e-3
# and tc2 0.122e-5 are taken about 30 C, in series with one head of
# 345.8312 ohm um / (w - 0.001 + 0.1558 um).
test screen-hand-res {res_high_po_0p69 L 9.5 at tt draws vdd / R} -body {
    set corner [::screentest::corner tt]
    set dir [file join $runs hand res_high_po_0p69]
    set verdicts [rp::screen::run $corner \
        [list [::screentest::passive res sky130_fd_pr__res_high_po_0p69 l 9.5]] $dir]
    set width [expr {0.69 - 0.001}]
    set head [expr {345.8312 / ($width + 0.1558)}]
    set delta [expr {[dict get $corner temp] - 30.0}]
    set body [expr {325.0 * (9.5 + 0.247) / $width
        * (1 + 0.514e-3 * $delta + 0.122e-5 * $delta ** 2)}]
    puts [format "device screen: hand R %.2f ohm (head %.2f, body %.2f)" \
        [expr {$head + $body}] $head $body]
    list [dict get $verdicts res_high_po_0p69-l9.5] \
        [::screentest::compare $dir [expr {[dict get $corner vdd] / ($head + $body)}]]
} -result {ok {within 2 %}}

# The kit's cap_mim_m3_1 (continuous/models_capacitors.spice) has one
# coefficient, 2 fF/um2 at tt (continuous/parameters_cap_nom.spice), over a
# plate grown by 0.15 um each way.  The growth is its perimeter term:
# 2 fF/um2 x 0.15 um / 2 = 0.15 fF/um of perimeter, plus 2 fF/um2 x 0.15 um
# squared for the corners.
test screen-hand-cap {cap_mim_m3_1 22.2 x 22.2 um at tt draws 2 pi f C V} -body {
    set dir [file join $runs hand cap_mim_m3_1]
    set verdicts [rp::screen::run [::screentest::corner tt] \
        [list [::screentest::passive cap sky130_fd_pr__cap_mim_m3_1 w 22.2 l 22.2]] $dir]
    set area [expr {2e-15 * 22.2 * 22.2}]
    set perimeter [expr {0.15e-15 * 2 * (22.2 + 22.2)}]
    set corners [expr {2e-15 * 0.15 ** 2}]
    set capacitance [expr {$area + $perimeter + $corners}]
    puts [format "device screen: hand C %.5g F (area %.5g, perimeter %.5g)" \
        $capacitance $area $perimeter]
    list [dict get $verdicts cap_mim_m3_1-w22.2-l22.2] \
        [::screentest::compare $dir [expr {2 * acos(-1) * 1e6 * $capacitance * 1.0}]]
} -result {ok {within 2 %}}

}

cleanupTests
