# ---------------------------------------------------------------------------
# passives.test: MOS capacitor, poly resistor and MIM capacitor
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
package require rajprim

namespace eval ::passivetest {
    variable out build/tests/passives
}

# Runs a generator that must fail and returns its message.  A cell left
# behind is an error of its own.
proc ::passivetest::refused {cell script} {
    if {![catch {uplevel 1 $script} message]} {
        error "the generator accepted it"
    }
    if {[lsearch -exact [cellname list allcells] $cell] >= 0} {
        error "cell $cell was left behind: $message"
    }
    return $message
}

# Device lines of a SPICE file: {name pins model params}, parameter names
# in lower case.  Pins are the words between the name and the model.
proc ::passivetest::devices {file} {
    set in [open $file]
    set lines [split [read $in] \n]
    close $in
    set devices {}
    foreach line $lines {
        if {![string match X* $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set params [dict create]
        set head {}
        foreach word [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                dict set params [string tolower $key] $value
            } else {
                lappend head $word
            }
        }
        lappend devices [list [lindex $words 0] [lrange $head 0 end-1] [lindex $head end] $params]
    }
    return $devices
}

# Gates read back from the mask layers: {l_nm w_nm} of each poly over
# diffusion
proc ::passivetest::gates {cell} {
    set boxes [rp::geom::boxes $cell]
    set gates {}
    foreach p [dict get $boxes POLY] {
        lassign $p px0 py0 px1 py1
        foreach d [dict get $boxes DIFF] {
            lassign $d dx0 dy0 dx1 dy1
            set x0 [expr {max($px0, $dx0)}]
            set x1 [expr {min($px1, $dx1)}]
            set y0 [expr {max($py0, $dy0)}]
            set y1 [expr {min($py1, $dy1)}]
            if {$x1 > $x0 && $y1 > $y0} {
                lappend gates [list [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
            }
        }
    }
    return $gates
}

# Resistors in series from one net to another: the {model l} of each in
# order, the nets on their third pins, and how many were not on the path
proc ::passivetest::chain {devices from to} {
    set path {}
    set bodies {}
    set net $from
    while {$net ne $to} {
        set next -1
        set i 0
        foreach device $devices {
            if {$net in [lrange [lindex $device 1] 0 1]} {
                set next $i
                break
            }
            incr i
        }
        if {$next < 0} {
            return [list broken at $net $path]
        }
        lassign [lindex $devices $next] name pins model params
        set devices [lreplace $devices $next $next]
        lassign $pins a b body
        set net [expr {$a eq $net ? $b : $a}]
        lappend path [list $model [dict get $params l]]
        lappend bodies $body
    }
    list $path [lsort -unique $bodies] [llength $devices]
}

# ---------------------------------------------------------------------------
# rp::moscap options
# ---------------------------------------------------------------------------

test passives-moscap-unknown {an unknown option names the known ones} -body {
    ::passivetest::refused tpc1 {rp::moscap tpc1 -fingers 4}
} -result {rp::moscap: unknown option -fingers (known: -w, -l, -nf, -rows)}

test passives-moscap-w-below {a finger just under the kit's least width} -body {
    ::passivetest::refused tpc2 {rp::moscap tpc2 -w 0.415}
} -result {rp::moscap: -w 0.415 um is below the kit's minimum of 0.42 um (difftap.2)}

test passives-moscap-l-below {a gate just under the kit's least length} -body {
    ::passivetest::refused tpc3 {rp::moscap tpc3 -l 0.145}
} -result {rp::moscap: -l 0.145 um is below the kit's minimum of 0.15 um (poly.1a)}

test passives-moscap-nf-zero {no finger in a row} -body {
    ::passivetest::refused tpc4 {rp::moscap tpc4 -nf 0}
} -result {rp::moscap: -nf 0 is below the minimum of 1}

test passives-moscap-rows-zero {no row} -body {
    ::passivetest::refused tpc5 {rp::moscap tpc5 -rows 0}
} -result {rp::moscap: -rows 0 is below the minimum of 1}

test passives-moscap-rows-above {one row over the limit} -body {
    ::passivetest::refused tpc6 {rp::moscap tpc6 -rows 101}
} -result {rp::moscap: -rows 101 is above the limit of 100}

test passives-moscap-rows-garbled {a row count that is not an integer} -body {
    ::passivetest::refused tpc7 {rp::moscap tpc7 -rows two}
} -result {rp::moscap: -rows 'two' is not an integer}

test passives-moscap-off-grid {a gate length off the 5 nm grid} -body {
    ::passivetest::refused tpc8 {rp::moscap tpc8 -l 4.0025}
} -result {rp::moscap: -l 4.0025 um is off the kit's 5 nm grid}

test passives-moscap-pairs {an option without its value} -body {
    ::passivetest::refused tpc9 {rp::moscap tpc9 -w 8 -nf}
} -result {rp::moscap: options come in pairs, got '-w 8 -nf'}

# ---------------------------------------------------------------------------
# rp::moscap latch-up reach
# ---------------------------------------------------------------------------

test passives-moscap-latchup {the widest fingers the ladder reaches alone draw no rung} -body {
    llength [dict get [rp::moscap tpc10 -w 27.89 -l 4 -nf 8 -rows 1] rungs]
} -result 0

test passives-moscap-latchup-long-row {wider fingers in a long row take a tap rung} -body {
    list [llength [dict get [rp::moscap tpc13 -w 27.895 -l 4 -nf 8 -rows 1] rungs]] \
        [llength [dict get [rp::moscap tpc15 -w 50 -l 4 -nf 8 -rows 1] rungs]]
} -result {1 1}

# ---------------------------------------------------------------------------
# rp::moscap drawing
# ---------------------------------------------------------------------------

test passives-moscap-ports {the signed-off size has its two ports} -body {
    dict get [rp::moscap tpc14 -w 8 -l 4 -nf 10 -rows 5] ports
} -result {TOP BOT}

test passives-moscap-netlist {devices, sizes and nets as written and gates as drawn} -body {
    rp::moscap tpc16 -w 2 -l 1 -nf 3 -rows 2
    lassign [rp::write tpc16 $::passivetest::out] mag gds spice
    set written [::passivetest::devices $spice]
    set drawn [::passivetest::gates tpc16]
    list [lmap d $written {lrange $d 1 3}] [llength $drawn] [lsort -unique $drawn]
} -result {{{{BOT TOP BOT BOT} sky130_fd_pr__nfet_01v8 {l 1 w 6 nf 3}} {{BOT TOP BOT BOT} sky130_fd_pr__nfet_01v8 {l 1 w 6 nf 3}}} 6 {{1000 2000}}}

# ---------------------------------------------------------------------------
# rp::polyres options
# ---------------------------------------------------------------------------

test passives-polyres-unknown {an unknown option names the known ones} -body {
    ::passivetest::refused tpr1 {rp::polyres tpr1 -r 20000}
} -result {rp::polyres: unknown option -r (known: -w, -l, -segments)}

test passives-polyres-w-bad {a width between two of the kit's} -body {
    ::passivetest::refused tpr2 {rp::polyres tpr2 -w 1.0}
} -result {rp::polyres: -w 1.0 um is not one of the kit's res_high_po widths: 0.35, 0.69, 1.41, 2.85, 5.73 um}

test passives-polyres-w-near {a width 5 nm off one of the kit's} -body {
    ::passivetest::refused tpr3 {rp::polyres tpr3 -w 0.695}
} -result {rp::polyres: -w 0.695 um is not one of the kit's res_high_po widths: 0.35, 0.69, 1.41, 2.85, 5.73 um}

test passives-polyres-w-off-grid {a width off the 5 nm grid} -body {
    ::passivetest::refused tpr4 {rp::polyres tpr4 -w 0.6925}
} -result {rp::polyres: -w 0.6925 um is off the kit's 5 nm grid}

test passives-polyres-w-garbled {a width that is not a number} -body {
    ::passivetest::refused tpr5 {rp::polyres tpr5 -w narrow}
} -result {rp::polyres: -w 'narrow' is not a length in um}

test passives-polyres-l-below {a body just too short for the resistor's least width} -body {
    ::passivetest::refused tpr6 {rp::polyres tpr6 -w 0.35 -l 0.505}
} -result {rp::polyres: -l 0.505 um is below the kit's minimum of 0.51 um (P+ poly.1a)}

test passives-polyres-l-kit-minimum {the kit generator's own least length, whose body is too narrow} -body {
    ::passivetest::refused tpr7 {rp::polyres tpr7 -w 0.35 -l 0.5}
} -result {rp::polyres: -l 0.5 um is below the kit's minimum of 0.51 um (P+ poly.1a)}

test passives-polyres-l-above {a segment just over 200 um} -body {
    ::passivetest::refused tpr8 {rp::polyres tpr8 -l 200.005}
} -result {rp::polyres: -l 200.005 um is above the limit of 200 um}

test passives-polyres-segments-zero {no segment} -body {
    ::passivetest::refused tpr9 {rp::polyres tpr9 -segments 0}
} -result {rp::polyres: -segments 0 is below the minimum of 1}

test passives-polyres-segments-garbled {a segment count that is not an integer} -body {
    ::passivetest::refused tpr10 {rp::polyres tpr10 -segments 1.5}
} -result {rp::polyres: -segments '1.5' is not an integer}

# ---------------------------------------------------------------------------
# rp::polyres drawing
# ---------------------------------------------------------------------------

test passives-polyres-ports {the signed-off size has its three ports} -body {
    dict get [rp::polyres tpr11 -w 0.69 -l 9.5 -segments 4] ports
} -result {R1 R2 B}

test passives-polyres-netlist {segments, lengths and the series path as written and as drawn} -body {
    rp::polyres tpr14 -w 1.41 -l 3 -segments 3
    lassign [rp::write tpr14 $::passivetest::out] mag gds spice
    set bodies [dict get [rp::geom::boxes tpr14] POLYRES]
    list [::passivetest::chain [::passivetest::devices $spice] R1 R2] \
        [llength $bodies] [lsort -unique [lmap b $bodies {
            list [expr {[lindex $b 2] - [lindex $b 0]}] [expr {[lindex $b 3] - [lindex $b 1]}]
        }]]
} -result {{{{sky130_fd_pr__res_high_po_1p41 3} {sky130_fd_pr__res_high_po_1p41 3} {sky130_fd_pr__res_high_po_1p41 3}} B 0} 3 {{1410 3000}}}

test passives-polyres-netlist-even {an even count ends R2 on the last segment} -body {
    rp::polyres tpr15 -w 0.69 -l 1.2 -segments 2
    lassign [rp::write tpr15 $::passivetest::out] mag gds spice
    ::passivetest::chain [::passivetest::devices $spice] R1 R2
} -result {{{sky130_fd_pr__res_high_po_0p69 1.2} {sky130_fd_pr__res_high_po_0p69 1.2}} B 0}

# ---------------------------------------------------------------------------
# rp::mimcap
# ---------------------------------------------------------------------------

test passives-mimcap-unknown {an unknown option names the known ones} -body {
    ::passivetest::refused tpm1 {rp::mimcap tpm1 -c 1e-12}
} -result {rp::mimcap: unknown option -c (known: -w, -l)}

test passives-mimcap-w-below {a plate just under the kit's least width} -body {
    ::passivetest::refused tpm2 {rp::mimcap tpm2 -w 1.995}
} -result {rp::mimcap: -w 1.995 um is below the kit's minimum of 2 um (sky130_fd_pr__cap_mim_m3_1 generator)}

test passives-mimcap-l-below {a plate just under the kit's least length} -body {
    ::passivetest::refused tpm3 {rp::mimcap tpm3 -l 1.995}
} -result {rp::mimcap: -l 1.995 um is below the kit's minimum of 2 um (sky130_fd_pr__cap_mim_m3_1 generator)}

test passives-mimcap-w-above {a plate just over the kit's widest} -body {
    ::passivetest::refused tpm4 {rp::mimcap tpm4 -w 30.005}
} -result {rp::mimcap: -w 30.005 um is above the limit of 30 um}

test passives-mimcap-off-grid {a length off the 5 nm grid} -body {
    ::passivetest::refused tpm5 {rp::mimcap tpm5 -l 10.0025}
} -result {rp::mimcap: -l 10.0025 um is off the kit's 5 nm grid}

test passives-mimcap-ports {the 1 pF plate has its two ports} -body {
    dict get [rp::mimcap tpm6 -w 22.2 -l 22.2] ports
} -result {TOP BOT}

test passives-mimcap-netlist {the plate and its nets as written and as drawn} -body {
    rp::mimcap tpm8 -w 5 -l 7
    lassign [rp::write tpm8 $::passivetest::out] mag gds spice
    lassign [lindex [dict get [rp::geom::boxes tpm8] CAPM] 0] x0 y0 x1 y1
    list [lmap d [::passivetest::devices $spice] {lrange $d 1 3}] \
        [expr {$x1 - $x0}] [expr {$y1 - $y0}]
} -result {{{{TOP BOT} sky130_fd_pr__cap_mim_m3_1 {w 5 l 7}}} 5000 7000}

# ---------------------------------------------------------------------------
# Values of the signed-off cells
# ---------------------------------------------------------------------------

# Values a bench prints as "name = number", each required once
proc ::passivetest::benchValues {log names} {
    set values [dict create]
    set number {[+-]?[0-9]+(?:\.[0-9]*)?(?:[eE][+-]?[0-9]+)?}
    foreach line [split $log \n] {
        if {[regexp "^\\s*(\\w+)\\s*=\\s*($number)\\s*\$" $line -> name value]
                && $name in $names} {
            if {[dict exists $values $name]} {
                error "the bench printed $name twice"
            }
            dict set values $name $value
        }
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "the bench printed no $name"
        }
    }
    return $values
}

# Runs a bench deck from benches/, where its .spiceinit lies
proc ::passivetest::bench {deck names} {
    if {[catch {exec sh -c "cd benches && exec ngspice -b $deck" 2>@1} log]} {
        error "ngspice on $deck failed: [lrange [split $log \n] end-5 end]"
    }
    benchValues $log $names
}

test passives-bench-parse {bench values are read once each} -body {
    ::passivetest::benchValues "x\nc_sim_pf = 1.043e+01\nc_hand_pf = 13.3\n" {c_sim_pf c_hand_pf}
} -result {c_sim_pf 1.043e+01 c_hand_pf 13.3}

test passives-bench-missing {a value the bench did not print fails} -body {
    catch {::passivetest::benchValues "c_sim_pf = 1.0\n" {c_sim_pf c_hand_pf}} message
    set message
} -result {the bench printed no c_hand_pf}

test passives-bench-garbled {a garbled value is not read} -body {
    catch {::passivetest::benchValues "c_sim_pf = 1.0e+\nc_hand_pf = 2\n" {c_sim_pf c_hand_pf}} message
    set message
} -result {the bench printed no c_sim_pf}

test passives-bench-twice {a value printed twice fails} -body {
    catch {::passivetest::benchValues "r = 1\nr = 2\n" {r}} message
    set message
} -result {the bench printed r twice}

# At 0.6 V the channel is weakly inverted, so the gate holds less than its
# oxide capacitance; a factor of two either way fails.
test passives-moscap-10p {rp_moscap_10p holds 10 pF at VGS 0.6 V, tt, against Cox W L} -body {
    set values [::passivetest::bench moscap_c.sp {c_sim_pf c_hand_pf}]
    set simulated [dict get $values c_sim_pf]
    set ratio [expr {$simulated / [dict get $values c_hand_pf]}]
    list [expr {$simulated >= 10.0}] [expr {$ratio > 0.6 && $ratio <= 1.0}]
} -result {1 1}

test passives-polyres-20k {rp_polyres_20k is 20 kohm at tt within 1 %, and its hand value within 2 %} -body {
    set values [::passivetest::bench polyres_r.sp {r_sim_ohm r_hand_ohm}]
    set simulated [dict get $values r_sim_ohm]
    list [expr {abs($simulated - 20000) <= 200}] \
        [expr {abs($simulated / [dict get $values r_hand_ohm] - 1) <= 0.02}]
} -result {1 1}

cleanupTests
