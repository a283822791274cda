# ---------------------------------------------------------------------------
# device_screen.test: cell device sizes meet their estimates at every corner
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
    variable perimeter; variable capacitance; variable currents
    variable expected; variable expectation; variable fet; variable res
    variable cap; variable in; variable out; variable case
    variable device; variable model; variable what; variable file
    variable folder; variable k; variable line; variable vth
    variable estimate; variable logs; variable log; variable thresholds
    variable pfet; variable pair
}

# Every form of every size the cells use, cells/sizes/ included when it
# is there
proc ::screentest::cellForms {} {
    set files [lsort [glob -nocomplain [file join cells *.spice]]]
    if {![llength $files]} {
        error "no netlists in cells/"
    }
    lappend files {*}[lsort [glob -nocomplain [file join cells sizes *.spice]]]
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
        if {!$code} {
            lassign [spread [rp::spec::corners $limits]] least greatest
            puts [format "device screen: reading / estimate from %.3f (%s at %s) to %.3f (%s at %s)" \
                {*}$least {*}$greatest]
        }
    }
    lassign $sweep status result
    if {$status ne "ok"} {
        error $result
    }
    return $result
}

# Least and greatest reading / estimate of the cell runs' shared decks:
# {ratio id corner} each
proc ::screentest::spread {corners} {
    variable forms
    variable runs
    set ratios {}
    foreach corner $corners {
        set name [dict get $corner name]
        set log [readFile [file join $runs cells $name ngspice.log]]
        set currents [rp::screen::currents $log]
        set thresholds [rp::screen::thresholds $log]
        set k 0
        foreach form $forms {
            incr k
            if {![dict exists $currents $k]} {
                continue
            }
            set expectation [rp::screen::expect $corner $form]
            if {[lindex $expectation 0] eq "fet"} {
                if {![dict exists $thresholds $k]} {
                    continue
                }
                set estimate [rp::screen::estimate $expectation [lindex [dict get $thresholds $k] 1]]
            } else {
                set estimate [rp::screen::estimate $expectation]
            }
            lappend ratios [list [expr {[dict get $currents $k] / $estimate}] \
                [rp::screen::id $form] $name]
        }
    }
    if {![llength $ratios]} {
        error "no currents in the cell runs"
    }
    set ratios [lsort -real -index 0 $ratios]
    return [list [lindex $ratios 0] [lindex $ratios end]]
}

# "corner: reason" for each corner where ID fails; "" when all pass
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
        test screen-$id "$id ([dict get $form form], [dict get $form from]) meets its estimate at every corner" \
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

test screen-self-ngspice-only {with only ngspice on PATH the screen runs and judges as usual} -setup {
    set path $::env(PATH)
    set dir [file normalize [file join $runs self ngspice-only-bin]]
    file delete -force $dir
    file mkdir $dir
    file link -symbolic [file join $dir ngspice] [rp::screen::Program ngspice]
    set ::env(PATH) $dir
} -body {
    rp::screen::run [::screentest::corner tt] \
        [list [::screentest::size sky130_fd_pr__nfet_01v8 1 0.15 1]] \
        [file join $runs self ngspice-only]
} -cleanup {
    set ::env(PATH) $path
} -result {nfet_01v8-w1-l0.15-nf1 ok}

# ngspice buffers its standard output but not its warnings.  Sent down one
# pipe, a warning written while a buffer is half sent lands inside a
# printed line (i(vs61) = 1.29359, then 3e-03 after the warning, in a
# deck of 86 sizes at ss_cold).  The stand-in writes in that order.
test screen-self-stderr {a warning from ngspice never splits a printed line} -setup {
    set dir [file normalize [file join $runs self stderr-bin]]
    file delete -force $dir
    file mkdir $dir
    set file [file join $dir ngspice]
    set out [open $file w]
    puts $out "#!/bin/sh"
    puts $out "printf 'screen-init 1\\ni(vs1) = 1.55'"
    puts $out "printf '\\nChecking parameters for BSIM 4.5 model xd1:nshort_model.48\\nWarning: Eta0 = -0.0286127 is negative.\\n' >&2"
    puts $out "printf '9464e-04\\n@m.xd1.msky130_fd_pr__nfet_01v8\[vth\] = 7.715726e-01\\n'"
    close $out
    file attributes $file -permissions 0755
} -body {
    rp::screen::run [::screentest::corner tt] \
        [list [::screentest::size sky130_fd_pr__nfet_01v8 1 0.15 1]] \
        [file join $runs self stderr] -ngspice $file
} -result {nfet_01v8-w1-l0.15-nf1 ok}

test screen-self-option {an unknown option is refused} -body {
    rp::screen::run [::screentest::corner tt] {} build -threads 4
} -returnCodes error -result {rp::screen::run: unknown option -threads (known: -modcheck, -ngspice, -workers, -lib)}

test screen-self-program-word {a program name with a space is refused} -body {
    rp::screen::run [::screentest::corner tt] {} build -ngspice {ng spice}
} -returnCodes error -result {rp::screen::run: -ngspice 'ng spice' is not a word (letters, digits and _ . / + -)}

# ---------------------------------------------------------------------------
# Judging ngspice's output
# ---------------------------------------------------------------------------

# Expectations at tt of nfet_01v8 W 1 L 0.15, res_high_po_0p69 L 9.5 and
# cap_mim_m3_1 22.2 x 22.2 um.  The nfet's vth is the one its tt run
# prints (screen-self-good), which gives an estimate of 1.0417e-04 A.
variable fet [rp::screen::expect [::screentest::corner tt] \
    [::screentest::size sky130_fd_pr__nfet_01v8 1 0.15 1]]
variable fetVth 7.715726e-01
variable fetEstimate [rp::screen::estimate $fet $fetVth]
variable res {op 2.4000e-4}
variable cap {ac 6.2772e-6}

# A log with the .spiceinit mark and LINES
proc ::screentest::log {args} {
    return "screen-init 1\n[join $args \n]\n"
}

# vth line of device K, as the deck prints it
proc ::screentest::vth {k value {model sky130_fd_pr__nfet_01v8}} {
    return "@m.xd$k.m$model\[vth\] = $value"
}

# 1 for each VALUE of device 1 that passes against EXPECTATION; the
# current line is followed by LINES
proc ::screentest::passes {line expectation values args} {
    lmap value $values {
        set text [format $line $value]
        expr {[rp::screen::judge [::screentest::log $text {*}$args] 0 [list $expectation]] eq "ok"}
    }
}

# ESTIMATE times each factor, as ngspice prints it
proc ::screentest::times {estimate factors} {
    lmap factor $factors {
        format %.6e [expr {$estimate * $factor}]
    }
}

variable goodLog [::screentest::log "i(vs1) = 1.559464e-04" [::screentest::vth 1 $fetVth] \
    "i(vs2) = 2.400016e-04"]

test screen-judge-good {a transistor with its vth and a resistor, one thread} -body {
    rp::screen::judge $goodLog 0 [list $fet $res]
} -result {ok ok}

test screen-judge-status {a non-zero exit fails every size} -body {
    rp::screen::judge $goodLog 1 [list $fet $res]
} -result {{ngspice exited with status 1} {ngspice exited with status 1}}

test screen-judge-timestep {timestep too small fails} -body {
    rp::screen::judge "$goodLog\ndoAnalyses: TRAN:  Timestep too small\n" 0 [list $fet]
} -result {{doAnalyses: TRAN:  Timestep too small}}

test screen-judge-missing {a missing current fails its size} -body {
    rp::screen::judge [::screentest::log "i(vs1) = 1.56e-4" [::screentest::vth 1 $fetVth] \
        [::screentest::vth 2 $fetVth]] 0 [list $fet $fet]
} -result {ok {no current printed for device 2}}

test screen-judge-nan {a non-finite current fails} -body {
    rp::screen::judge [::screentest::log "i(vs1) = nan" [::screentest::vth 1 $fetVth]] 0 [list $fet]
} -result {{unparsed current line: i(vs1) = nan}}

test screen-judge-zero {a zero current is no solution} -body {
    rp::screen::judge [::screentest::log "i(vs1) = 0.000000e+00" [::screentest::vth 1 $fetVth]] 0 [list $fet]
} -result {{current of device 1 is 0.000000e+00 A, 0 times its estimate of 1.0417e-04 A at vth 7.715726e-01 V (1/3 to 3 allowed)}}

test screen-judge-absurd {a current of -1e30 A is no solution} -body {
    rp::screen::judge [::screentest::log "i(vs1) = -1e30" [::screentest::vth 1 $fetVth]] 0 [list $fet]
} -result {{current of device 1 is -1e30 A, the wrong sign for its deck line, which gives +1.0417e-04 A at vth 7.715726e-01 V}}

test screen-judge-bounds {a transistor just inside and just past each end of its window} -body {
    ::screentest::passes "i(vs1) = %s" $fet \
        [::screentest::times $fetEstimate [list 2.97 3.03 [expr {1 / 2.97}] [expr {1 / 3.03}]]] \
        [::screentest::vth 1 $fetVth]
} -result {1 0 1 0}

test screen-judge-res-bounds {a resistor just inside and just past each end of its window} -body {
    ::screentest::passes "i(vs1) = %s" $res \
        [::screentest::times [lindex $res 1] [list 2.97 3.03 [expr {1 / 2.97}] [expr {1 / 3.03}]]]
} -result {1 0 1 0}

test screen-judge-ac-bounds {a capacitor just inside and just past each end of its window} -body {
    ::screentest::passes "mag(i(vs1)) = %s" $cap \
        [::screentest::times [lindex $cap 1] [list 2.97 3.03 [expr {1 / 2.97}] [expr {1 / 3.03}]]]
} -result {1 0 1 0}

test screen-judge-wrong-sign {a transistor and a resistor current of the wrong sign} -body {
    list {*}[::screentest::passes "i(vs1) = %s" $fet [::screentest::times $fetEstimate {1 -1}] \
            [::screentest::vth 1 $fetVth]] \
        {*}[::screentest::passes "i(vs1) = %s" $res [::screentest::times [lindex $res 1] {1 -1}]]
} -result {1 0 1 0}

test screen-judge-fet-2na {an on transistor at 2 nA} -body {
    rp::screen::judge [::screentest::log "i(vs1) = 2e-09" [::screentest::vth 1 $fetVth]] 0 [list $fet]
} -result {{current of device 1 is 2e-09 A, 1.92e-05 times its estimate of 1.0417e-04 A at vth 7.715726e-01 V (1/3 to 3 allowed)}}

test screen-judge-mim-low {a 1 pF MIM read 1000 times low} -body {
    rp::screen::judge [::screentest::log "mag(i(vs1)) = 6.277185e-09"] 0 [list $cap]
} -result {{AC current of device 1 is 6.277185e-09 A, 0.001 times its estimate of 6.2772e-06 A (1/3 to 3 allowed)}}

# the smallest current of the cell runs, with the vth of its run
test screen-judge-smallest {pfet_01v8 W 2 L 1 at ss_cold, 1.14 uA} -body {
    set expectation [rp::screen::expect [::screentest::corner ss_cold] \
        [::screentest::size sky130_fd_pr__pfet_01v8 2 1 1]]
    rp::screen::judge [::screentest::log "i(vs1) = 1.139896e-06" \
        [::screentest::vth 1 1.105701e+00 sky130_fd_pr__pfet_01v8]] 0 [list $expectation]
} -result ok

test screen-judge-order {a device past its window beside one inside, in both orders} -body {
    set in [::screentest::times $fetEstimate 1]
    set out [::screentest::times $fetEstimate 3.03]
    set vth [list [::screentest::vth 1 $fetVth] [::screentest::vth 2 $fetVth]]
    list [rp::screen::judge [::screentest::log "i(vs1) = $out" "i(vs2) = $in" {*}$vth] 0 [list $fet $fet]] \
        [rp::screen::judge [::screentest::log "i(vs1) = $in" "i(vs2) = $out" {*}$vth] 0 [list $fet $fet]]
} -match glob -result {{{current of device 1 is 3.156* A, 3.03 times *} ok} {ok {current of device 2 is 3.156* A, 3.03 times *}}}

test screen-judge-analysis {a reading of the other analysis fails} -body {
    list [rp::screen::judge [::screentest::log "mag(i(vs1)) = 1.0e-04" [::screentest::vth 1 $fetVth]] 0 [list $fet]] \
        [rp::screen::judge [::screentest::log "i(vs1) = 6.3e-06"] 0 [list $cap]]
} -result {{{device 1 printed an AC magnitude, not its .op current}} {{device 1 printed an .op current, not its AC magnitude}}}

test screen-judge-no-estimate {a size without an estimate never passes} -body {
    rp::screen::judge [::screentest::log "i(vs1) = 4.2e-04"] 0 {{}}
} -result {{device 1 has no estimate: the screen cannot judge its model}}

test screen-judge-garbled {an expectation that is not {op A}, {ac A} or {fet MODEL W L VDD TEMP}} -body {
    lmap expectation {
        {op} {dc 1e-3} {op 0} {ac -6e-6} {op 1e-3 ac} {fet sky130_fd_pr__nfet_01v8 1 0.15 1.2}
        {fet nokit 1 0.15 1.2 27} {fet sky130_fd_pr__nfet_01v8 0 0.15 1.2 27}
        {fet sky130_fd_pr__nfet_01v8 1 0.15 1.2 warm}
    } {
        catch {rp::screen::judge [::screentest::log "i(vs1) = 1e-3" [::screentest::vth 1 $fetVth]] \
            0 [list $expectation]}
    }
} -result {1 1 1 1 1 1 1 1 1}

test screen-judge-garbled-message {the refusal names the device and the expectation} -body {
    rp::screen::judge [::screentest::log "i(vs1) = 1e-3"] 0 [list $res {dc 1e-3}]
} -returnCodes error -result {rp::screen::judge: expectation of device 2 is not {op A} with A not 0, {ac A} with A above 0, or {fet MODEL W L VDD TEMP} of a transistor the screen judges: 'dc 1e-3'}

test screen-judge-init {a run without the screen's .spiceinit fails} -body {
    rp::screen::judge "i(vs1) = 4.2e-4\n" 0 [list $fet]
} -result {{ngspice did not run on one thread from the screen's .spiceinit}}

test screen-judge-ac-good {an operating-point current and an AC magnitude} -body {
    rp::screen::judge [::screentest::log "i(vs1) = 2.400016e-04" "mag(i(vs2)) = 6.277185e-06"] 0 \
        [list $res $cap]
} -result {ok ok}

test screen-judge-ac-missing {a missing AC magnitude fails its size} -body {
    rp::screen::judge [::screentest::log "i(vs1) = 2.4e-04"] 0 [list $res $cap]
} -result {ok {no current printed for device 2}}

test screen-judge-ac-unparsed {a non-finite AC magnitude fails} -body {
    rp::screen::judge [::screentest::log "mag(i(vs1)) = nan"] 0 [list $cap]
} -result {{unparsed current line: mag(i(vs1)) = nan}}

test screen-judge-ac-sign {a magnitude with a sign is not ngspice's} -body {
    rp::screen::judge [::screentest::log "mag(i(vs1)) = -6.3e-06"] 0 [list $cap]
} -result {{unparsed current line: mag(i(vs1)) = -6.3e-06}}

test screen-judge-ac-zero {a capacitor that gives zero fails} -body {
    rp::screen::judge [::screentest::log "mag(i(vs1)) = 0.000000e+00"] 0 [list $cap]
} -result {{AC current of device 1 is 0.000000e+00 A, 0 times its estimate of 6.2772e-06 A (1/3 to 3 allowed)}}

test screen-judge-ac-twice {an operating-point and an AC line for one device} -body {
    rp::screen::judge [::screentest::log "i(vs1) = 1e-3" "mag(i(vs1)) = 1e-3"] 0 [list $fet]
} -result {{current of vs1 printed twice}}

# ---------------------------------------------------------------------------
# Judging a transistor's vth
# ---------------------------------------------------------------------------

test screen-vth-missing {a transistor without its vth line fails} -body {
    rp::screen::judge [::screentest::log "i(vs1) = 1.559464e-04"] 0 [list $fet]
} -result {{no vth printed for device 1}}

test screen-vth-garbled {a vth line that does not parse fails its device} -body {
    lmap line {
        {@m.xd1.msky130_fd_pr__nfet_01v8[vth] = nan}
        {@m.xd1.msky130_fd_pr__nfet_01v8[vth] =}
        {@m.xd1.msky130_fd_pr__nfet_01v8[vth] 7.715726e-01}
        {@m.xd1.msky130_fd_pr__nfet_01v8[vdsat] = 7.715726e-01}
    } {
        rp::screen::judge [::screentest::log "i(vs1) = 1.559464e-04" $line] 0 [list $fet]
    }
} -result {{{unparsed vth line: @m.xd1.msky130_fd_pr__nfet_01v8[vth] = nan}} {{unparsed vth line: @m.xd1.msky130_fd_pr__nfet_01v8[vth] =}} {{unparsed vth line: @m.xd1.msky130_fd_pr__nfet_01v8[vth] 7.715726e-01}} {{unparsed vth line: @m.xd1.msky130_fd_pr__nfet_01v8[vdsat] = 7.715726e-01}}}

test screen-vth-garbled-neighbour {a garbled vth line fails its own device only} -body {
    rp::screen::judge [::screentest::log "i(vs1) = 1.559464e-04" [::screentest::vth 1 $fetVth] \
        "i(vs2) = 1.559464e-04" [::screentest::vth 2 0.77.1]] 0 [list $fet $fet]
} -result {ok {unparsed vth line: @m.xd2.msky130_fd_pr__nfet_01v8[vth] = 0.77.1}}

test screen-vth-garbled-device {a vth line whose device cannot be read fails the run} -body {
    rp::screen::judge [::screentest::log "i(vs1) = 1.559464e-04" [::screentest::vth 1 $fetVth] \
        {@m.xd.msky130_fd_pr__nfet_01v8[vth] = 7.7e-01}] 0 [list $fet]
} -result {{unparsed vth line: @m.xd.msky130_fd_pr__nfet_01v8[vth] = 7.7e-01}}

# 1 mV below vdd the estimate is 1.69 uA, carried into weak inversion, so
# 2 uA is still judged and passes
test screen-vth-vdd {a vth at or above vdd leaves the transistor off, a failure} -body {
    lmap vth {1.199e+00 1.200000e+00 1.25e+00} {
        rp::screen::judge [::screentest::log "i(vs1) = 2.0e-06" [::screentest::vth 1 $vth]] 0 [list $fet]
    }
} -result {ok {{device 1: vth of sky130_fd_pr__nfet_01v8 is 1.200000e+00 V, at or above vdd 1.2 V: the device is not on}} {{device 1: vth of sky130_fd_pr__nfet_01v8 is 1.25e+00 V, at or above vdd 1.2 V: the device is not on}}}

# ngspice prints a pfet's vth as a positive magnitude (screen-deck-signs)
test screen-vth-sign {a negative or zero vth of an enhancement transistor fails} -body {
    set pfet [rp::screen::expect [::screentest::corner tt] \
        [::screentest::size sky130_fd_pr__pfet_01v8 2.5 0.15 1]]
    list [rp::screen::judge [::screentest::log "i(vs1) = 1.233910e-04" \
            [::screentest::vth 1 -6.349513e-01 sky130_fd_pr__pfet_01v8]] 0 [list $pfet]] \
        [rp::screen::judge [::screentest::log "i(vs1) = 1.559464e-04" [::screentest::vth 1 0]] 0 [list $fet]]
} -result {{{device 1: vth of sky130_fd_pr__pfet_01v8 is -6.349513e-01 V: ngspice prints an enhancement transistor's threshold positive, a pfet's too}} {{device 1: vth of sky130_fd_pr__nfet_01v8 is 0 V: ngspice prints an enhancement transistor's threshold positive, a pfet's too}}}

# The native device's vth goes below zero when hot; its gate drive is
# then above vdd.  Readings of nfet_03v3_nvt W 5 L 0.9 from its own runs.
test screen-vth-native {a native transistor's negative vth is its own and passes} -body {
    lmap {corner current vth} {ff_hot 5.371412e-04 -4.81449e-02 tt_hot 5.063981e-04 -2.01151e-02} {
        set expectation [rp::screen::expect [::screentest::corner $corner] \
            [::screentest::size sky130_fd_pr__nfet_03v3_nvt 5 0.9 1]]
        rp::screen::judge [::screentest::log "i(vs1) = $current" \
            [::screentest::vth 1 $vth sky130_fd_pr__nfet_03v3_nvt]] 0 [list $expectation]
    }
} -result {ok ok}

test screen-vth-twice {two unequal vth lines for one device fail in both orders} -body {
    set logs {}
    foreach pair [list [list $fetVth 9.0e-01] [list 9.0e-01 $fetVth]] {
        lappend logs [rp::screen::judge [::screentest::log "i(vs1) = 1.559464e-04" \
            [::screentest::vth 1 [lindex $pair 0]] [::screentest::vth 1 [lindex $pair 1]]] 0 [list $fet]]
    }
    set logs
} -result {{{vth of device 1 printed twice}} {{vth of device 1 printed twice}}}

test screen-vth-good-garbled {a good and a garbled vth line for one device fail in both orders} -body {
    set logs {}
    foreach pair [list [list $fetVth nan] [list nan $fetVth]] {
        lappend logs [rp::screen::judge [::screentest::log "i(vs1) = 1.559464e-04" \
            [::screentest::vth 1 [lindex $pair 0]] [::screentest::vth 1 [lindex $pair 1]]] 0 [list $fet]]
    }
    set logs
} -result {{{unparsed vth line: @m.xd1.msky130_fd_pr__nfet_01v8[vth] = nan}} {{unparsed vth line: @m.xd1.msky130_fd_pr__nfet_01v8[vth] = nan}}}

test screen-vth-model {a vth printed for another model fails} -body {
    rp::screen::judge [::screentest::log "i(vs1) = 1.559464e-04" \
        [::screentest::vth 1 $fetVth sky130_fd_pr__nfet_01v8_lvt]] 0 [list $fet]
} -result {{device 1 printed the vth of sky130_fd_pr__nfet_01v8_lvt, not of its sky130_fd_pr__nfet_01v8}}

test screen-vth-passive {a vth line for a resistor fails it} -body {
    rp::screen::judge [::screentest::log "i(vs1) = 2.400016e-04" [::screentest::vth 1 $fetVth]] 0 [list $res]
} -result {{device 1 printed a vth, but is not a transistor}}

# ---------------------------------------------------------------------------
# Estimates
# ---------------------------------------------------------------------------

# Hand figure of nfet_01v8 W 1 L 0.15 at tt (27 C) from the vth of its tt
# run, 0.7715726 V, and the first bin's constants.
#   Cox      3.9 x 8.854e-12 / 4.148e-9                    = 8.3246e-3 F/m2
#   field    (1.2 + 0.77157) / 4.148e-9                    = 4.7531e8 V/m
#   ua, ub   1 - 0.36060 + 0.37823                         = 1.01763
#   T/Tnom   300.15 / 303.15 = 0.990104, ^-1.8134          = 1.01820
#   mu       0.0318614 / 1.01763 x 1.01820                 = 0.031879 m2/Vs
#   vsat     8e4 - 1.4e5 x (0.990104 - 1)                  = 81385 m/s
#   Esat L   2 x 81385 / 0.031879 x 0.15e-6                = 0.76588 V
#   Vov      1.2 - 0.77157                                 = 0.42843 V
#   Veff     0.42843 + 2 x 1.3 x 25.865 mV x ln(1 + e^-6.371) = 0.42854 V
#   I        0.5 x 265.38 uA/V2 x (1 / 0.15) x 0.42854^2
#            / (1 + 0.42854 / 0.76588) = 162.46 uA / 1.55954 = 104.17 uA
test screen-estimate-fet {nfet_01v8 W 1 L 0.15 at tt against its hand figure} -body {
    set expectation [rp::screen::expect [::screentest::corner tt] \
        [::screentest::size sky130_fd_pr__nfet_01v8 1 0.15 1]]
    list $expectation [format %.5g [rp::screen::estimate $expectation 0.7715726]]
} -result {{fet sky130_fd_pr__nfet_01v8 1 0.15 1.2 27} 0.00010417}

# pfet_01v8 W 2.5 L 0.15 at tt, vth 0.6349513 V from its tt run.
#   Cox      3.9 x 8.854e-12 / 4.23e-9                     = 8.1633e-3 F/m2
#   field    (1.2 + 0.63495) / 4.23e-9                     = 4.3379e8 V/m
#   ua, ub   1 - 0.24546 + 0.17557                         = 0.93011
#   T/Tnom   0.990104^-0.33954                             = 1.00338
#   mu       0.0104766 / 0.93011 x 1.00338                 = 0.011302 m2/Vs
#   vsat     1.603125e5 - 9.09e4 x (0.990104 - 1)          = 1.6121e5 m/s
#   Esat L   2 x 1.6121e5 / 0.011302 x 0.15e-6             = 4.27923 V
#   Vov      1.2 - 0.63495                                 = 0.56505 V
#   Veff     0.56505 + 67.25 mV x ln(1 + e^-8.403)         = 0.56507 V
#   I        0.5 x 92.261 uA/V2 x (2.5 / 0.15) x 0.56507^2
#            / (1 + 0.56507 / 4.27923) = 245.49 uA / 1.13205 = 216.85 uA,
#            positive from the deck's sense source
test screen-estimate-pfet {pfet_01v8 W 2.5 L 0.15 at tt against its hand figure, positive} -body {
    set expectation [rp::screen::expect [::screentest::corner tt] \
        [::screentest::size sky130_fd_pr__pfet_01v8 2.5 0.15 1]]
    format %.5g [rp::screen::estimate $expectation 0.6349513]
} -result 0.00021685

# The same pfet 36 mV over a vth of 1.164 V, at the edge of weak inversion.
#   field    (1.2 + 1.164) / 4.23e-9                       = 5.5887e8 V/m
#   ua, ub   1 - 0.31624 + 0.29142                         = 0.97518
#   mu       0.0104766 / 0.97518 x 1.00338                 = 0.010780 m2/Vs
#   Esat L   2 x 1.6121e5 / 0.010780 x 0.15e-6             = 4.4865 V
#   Veff     0.036 + 67.246 mV x ln(1 + e^-0.53535)        = 0.066992 V
#   I        0.5 x 88.000 uA/V2 x (2.5 / 0.15) x 0.066992^2
#            / (1 + 0.066992 / 4.4865) = 3.2911 uA / 1.01493 = 3.2427 uA,
#            where the square law alone gives 0.943 uA
test screen-estimate-weak {a pfet 36 mV over its threshold against its hand figure} -body {
    set expectation [rp::screen::expect [::screentest::corner tt] \
        [::screentest::size sky130_fd_pr__pfet_01v8 2.5 0.15 1]]
    format %.4g [rp::screen::estimate $expectation 1.164]
} -result 3.243e-06

# The hand case's 4999.97 ohm at 27 C; res_high_po_0p35 has its width
# cut by 0.0672 x (0.69 - 0.35) for crowding, weff 0.32615 um, so L 20 at
# -40 C is 717.57 + 325 x 20.247 / 0.32615 x (1 - 0.0359 + 0.0060) =
# 20288 ohm.
test screen-estimate-res {two resistors against their hand figures} -body {
    list [format %.5g [lindex [rp::screen::expect [::screentest::corner tt] \
            [::screentest::passive res sky130_fd_pr__res_high_po_0p69 l 9.5]] 1]] \
        [format %.5g [lindex [rp::screen::expect [::screentest::corner tt_cold] \
            [::screentest::passive res sky130_fd_pr__res_high_po_0p35 l 20]] 1]]
} -result {0.00024 5.9149e-05}

# 2 fF/um2 x 22.35 um squared = 0.99905 pF at 1 MHz and 1 V
test screen-estimate-cap {cap_mim_m3_1 22.2 x 22.2 um against its hand figure} -body {
    set expected [rp::screen::expect [::screentest::corner ss_hot] \
        [::screentest::passive cap sky130_fd_pr__cap_mim_m3_1 w 22.2 l 22.2]]
    list [lindex $expected 0] [format %.5g [lindex $expected 1]]
} -result {ac 6.2772e-06}

test screen-estimate-nokit {a model without an estimate is refused} -body {
    rp::screen::expect [::screentest::corner tt] [::screentest::size nokit 1 0.15 1]
} -returnCodes error -match glob -result {rp::screen::expect: the screen cannot judge nokit (it judges nfet_01v8, *)}

test screen-estimate-off {a vth at vdd is refused} -body {
    rp::screen::estimate [rp::screen::expect [::screentest::corner tt] \
        [::screentest::size sky130_fd_pr__pfet_01v8 2 1 1]] 1.2
} -returnCodes error -result {vth of sky130_fd_pr__pfet_01v8 is 1.2 V, at or above vdd 1.2 V: the device is not on}

test screen-estimate-no-vth {a transistor's estimate needs its vth as a number} -body {
    list [catch {rp::screen::estimate $fet} message] $message \
        {*}[lmap vth {{} 0.7x nan inf} {catch {rp::screen::estimate $fet $vth}}]
} -result {1 {rp::screen::estimate: vth '' of sky130_fd_pr__nfet_01v8 is not a number} 1 1 1 1}

test screen-estimate-no-width {a resistor without a width} -body {
    rp::screen::expect [::screentest::corner tt] \
        [::screentest::passive res sky130_fd_pr__res_high_po l 10]
} -returnCodes error -result {rp::screen: sky130_fd_pr__res_high_po has no width, given or in its name}

test screen-estimate-no-temp {a corner without a temperature} -body {
    rp::screen::expect [dict remove [::screentest::corner tt] temp] \
        [::screentest::size sky130_fd_pr__nfet_01v8 1 0.15 1]
} -returnCodes error -match glob -result {rp::screen::expect: corner has no temp: *}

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

# every kit device the screen cannot judge is named, never passed over
namespace eval ::screentest {
    foreach {case device model} {
        res-xhigh   XR1 sky130_fd_pr__res_xhigh_po_0p35
        diode       D1  sky130_fd_pr__diode_pw2nd_05v5
        varactor    XC1 SKY130_FD_PR__CAP_VAR_LVT
        esd         XM1 sky130_fd_pr__esd_nfet_g5v0d10v5
        res-generic XR1 sky130_fd_pr__res_generic_po
        typo        XM1 sky130_fd_pr_nfet_01v8
        hvt         XM1 sky130_fd_pr__pfet_01v8_hvt
    } {
        set file [file join tests cases cell_kit_[string map {- _} $case].spice]
        test screen-sizes-kit-$case "$model is an error, not a netlist without sizes" \
            -body [list rp::screen::sizes [list $file]] -returnCodes error -match glob \
            -result "$file:6: $device: the screen cannot judge $model (it judges *)"
    }
}

test screen-sizes-kit-message {the refusal lists what the screen judges} -body {
    rp::screen::sizes [list [file join tests cases cell_kit_diode.spice]]
} -returnCodes error -result {tests/cases/cell_kit_diode.spice:6: D1: the screen cannot judge sky130_fd_pr__diode_pw2nd_05v5 (it judges nfet_01v8, nfet_01v8_lvt, nfet_03v3_nvt, pfet_01v8, pfet_01v8_lvt, res_high_po of any kit width and cap_mim_m3_1 and _2)}

test screen-sizes-kit-stray {a garbled word after a model named like the kit's} -body {
    rp::screen::sizes [list [file join tests cases cell_kit_stray.spice]]
} -returnCodes error -result {tests/cases/cell_kit_stray.spice:6: XM1: sky130_fd_pr_nfet_01v8 is followed by 'W1', not by parameters}

# Only the netlists of the declared generators may hold no device
namespace eval ::screentest {
    foreach {case what} {
        empty         "an empty netlist"
        no_device     "a hand-written cell without devices"
        pair_header   "a cell without devices from a generator that draws them"
        ring_copied   "a ring's netlist under another cell's name"
    } {
        set file [file join tests cases cell_$case.spice]
        test screen-sizes-[string map {_ -} $case] "$what is an error" \
            -body [list rp::screen::sizes [list $file]] -returnCodes error \
            -result "$file: holds no kit device, and is not a netlist that rp::guard_ring or rp::shield_route wrote for its cell"
    }
}

test screen-sizes-ring-route {a ring and a route hold no device, without error} -body {
    rp::screen::sizes [list [file join tests cases cell_ring.spice] [file join tests cases cell_route.spice]]
} -result {}

test screen-sizes-ring-device {a device in a ring's netlist} -body {
    rp::screen::sizes [list [file join tests cases cell_ring_device.spice]]
} -returnCodes error -result {tests/cases/cell_ring_device.spice:5: sky130_fd_pr__nfet_01v8 in a netlist of rp::guard_ring, whose cells hold no device}

test screen-sizes-deviceless-cells {the committed rings and routes pass without sizes} -body {
    set files {}
    foreach folder [list cells [file join cells sizes]] {
        foreach pattern {rp_guard_ring*.spice rp_shield_route*.spice} {
            lappend files {*}[glob -nocomplain -directory $folder $pattern]
        }
    }
    list [expr {[llength $files] >= 3}] [rp::screen::sizes $files]
} -result {1 {}}

test screen-sizes-device-beside-ring {a file with devices after a ring's is read} -body {
    lmap size [rp::screen::sizes [list [file join tests cases cell_ring.spice] \
            [file join tests cases cell_passives.spice]]] {
        rp::screen::id $size
    }
} -result {res_high_po_0p69-l9.5 cap_mim_m3_1-w22.2-l22.2 cap_mim_m3_2-w10-l5}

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

# Each .op line's sense source runs from vdd into its device, so ngspice
# prints every such current positive, and it prints a pfet's vth positive
# like an nfet's.  The judge relies on both.
test screen-deck-signs {an nfet, a pfet and a resistor each read positive, both vth too} -body {
    set dir [file join $runs self signs]
    set verdicts [rp::screen::run [::screentest::corner tt] [list \
        [::screentest::size sky130_fd_pr__nfet_01v8 1 0.15 1] \
        [::screentest::size sky130_fd_pr__pfet_01v8_lvt 2 0.35 1] \
        [::screentest::passive res sky130_fd_pr__res_high_po_0p69 l 9.5]] $dir]
    set log [::screentest::readFile [file join $dir ngspice.log]]
    set currents [rp::screen::currents $log]
    set thresholds [rp::screen::thresholds $log]
    list [dict values $verdicts] [lmap k {1 2 3} {expr {[dict get $currents $k] > 0}}] \
        [lmap k {1 2} {expr {[lindex [dict get $thresholds $k] 1] > 0}}] [dict keys $thresholds]
} -result {{ok ok ok} {1 1 1} {1 1} {1 2}}

test screen-deck-vth {each transistor's vth is printed after its current, a passive's never} -body {
    set text [rp::screen::deck [::screentest::corner tt] [list \
        [::screentest::size sky130_fd_pr__pfet_01v8 2.5 0.15 1] \
        [::screentest::passive res sky130_fd_pr__res_high_po_0p69 l 9.5] \
        [::screentest::size sky130_fd_pr__nfet_03v3_nvt 5 0.9 1]]]
    lsearch -all -inline -regexp [split $text \n] {^print}
} -result {{print i(vs1)} {print @m.xd1.msky130_fd_pr__pfet_01v8[vth]} {print i(vs2)} {print i(vs3)} {print @m.xd3.msky130_fd_pr__nfet_03v3_nvt[vth]}}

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
