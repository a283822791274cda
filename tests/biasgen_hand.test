# ---------------------------------------------------------------------------
# biasgen_hand.test: bias generator study figures against second checks
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

namespace eval ::biasgentest {
    variable out     [file join build tests studies]
    variable number  {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    variable runs    [dict create]
    variable study   [file join doc biasgen-study.md]
    variable readme  README.md
}

# Summary of one study case at one corner, run once per file
proc ::biasgentest::run {case corner} {
    variable out
    variable runs
    if {![dict exists $runs $case $corner]} {
        set command [list env RP_STUDY_OUT=$out [file join doc studies run.sh] $case $corner]
        if {[catch {exec {*}$command 2>@1} log]} {
            error "doc/studies/run.sh $case $corner failed: [join [lrange [split $log \n] end-3 end] \n]"
        }
        dict set runs $case $corner [read [file join $out $case summary.txt]]
    }
    return [dict get $runs $case $corner]
}

# Every value of one figure in a summary, in the order printed
proc ::biasgentest::values {summary corner name} {
    variable number
    set found {}
    foreach line [split $summary \n] {
        if {[regexp "^$corner\\s+$name\\s*=\\s*(\\S*)\\s*\$" $line -> value]} {
            if {![regexp "^$number\$" $value]} {
                error "$corner $name: '$value' is not a number"
            }
            lappend found $value
        }
    }
    if {![llength $found]} {
        error "$corner: no figure $name"
    }
    return $found
}

proc ::biasgentest::value {summary corner name} {
    set found [values $summary $corner $name]
    if {[llength $found] != 1} {
        error "$corner: figure $name is printed [llength $found] times"
    }
    return [lindex $found 0]
}

proc ::biasgentest::read {file} {
    set in [open $file r]
    try {
        return [::read $in]
    } finally {
        close $in
    }
}

# Cells of the table row of a markdown file that starts with label
proc ::biasgentest::row {file label} {
    set found {}
    foreach line [split [read $file] \n] {
        set cells [lmap cell [split [string trim $line |] |] {string trim $cell}]
        if {[lindex $cells 0] eq $label} {
            lappend found [lrange $cells 1 end]
        }
    }
    if {[llength $found] != 1} {
        error "$file: [llength $found] table rows labelled '$label'"
    }
    return [lindex $found 0]
}

# "ok" when measured / reference lies within the tolerance, else the ratio
proc ::biasgentest::within {measured reference tolerance} {
    set ratio [expr {double($measured) / $reference}]
    return [expr {abs($ratio - 1) <= $tolerance ? "ok" : [format %.3f $ratio]}]
}

test biasgen-values-garbled {a garbled figure fails and names it} -body {
    catch {::biasgentest::values "ss_cold  step_mv = 0.19.0\n" ss_cold step_mv} message
    set message
} -result {ss_cold step_mv: '0.19.0' is not a number}

test biasgen-values-missing {a figure that was not printed fails} -body {
    catch {::biasgentest::values "ss_cold  dip_mv = 1.66\n" ss_cold step_mv} message
    set message
} -result {ss_cold: no figure step_mv}

test biasgen-value-twice {a figure expected once but printed twice fails} -body {
    catch {::biasgentest::value "tt  c_vn_pf = 12.1\ntt  c_vn_pf = 12.2\n" tt c_vn_pf} message
    set message
} -result {tt: figure c_vn_pf is printed 2 times}

test biasgen-row-missing {a table row that is not there fails and names the file} -body {
    catch {::biasgentest::row $::biasgentest::readme "no such row"} message
    set message
} -result {README.md: 0 table rows labelled 'no such row'}

# ---------------------------------------------------------------------------
# VCM load step against the follower's output resistance
# ---------------------------------------------------------------------------

# The follower's gate is held and its drain current is fixed by the pfet
# copy, so D1 moves (gm_f + gmb_f + gds_f) / (gds_f + gds_copy) times as
# far as VCM, and the sink turns that into current:
#     Rout = (gds_f + gds_copy) / (gm_sink (gm_f + gmb_f + gds_f))
# A factor of 2 in either lies far outside 20 %.
test biasgen-hand-rout {every load's settled step at ss -40 C, the restart's load too, is 1 uA times the hand Rout within 20 %} -body {
    set op [::biasgentest::run b1 ss_cold]
    set g [dict create]
    foreach name {gm_follow gmb_follow gds_follow gds_copy gm_sink} {
        dict set g $name [::biasgentest::value $op ss_cold ${name}_us]
    }
    dict with g {
        set rout_ohm [expr {1e6 * ($gds_follow + $gds_copy)
            / ($gm_sink * ($gm_follow + $gmb_follow + $gds_follow))}]
    }
    set step [::biasgentest::run b4 ss_cold]
    set loads [::biasgentest::values $step ss_cold load_pf]
    set restarts [::biasgentest::values $step ss_cold restart_load_pf]
    set steps [::biasgentest::values $step ss_cold step_mv]
    if {[llength $loads] != [llength $steps] || [llength $restarts] != [llength $steps]} {
        error "b4 printed [llength $loads] loads, [llength $restarts] restart loads and [llength $steps] steps"
    }
    set result {}
    foreach load $loads restart $restarts step_mv $steps {
        set name [expr {$restart > 0 ? "$load+restart" : $load}]
        lappend result $name [::biasgentest::within [expr {1e3 * $step_mv}] $rout_ohm 0.2]
    }
    set result
} -result {0.05 ok 2 ok 10 ok 50 ok 0.05+restart ok}

# ---------------------------------------------------------------------------
# Sink headroom against a sweep of its drain
# ---------------------------------------------------------------------------

test biasgen-hand-headroom {the sink's VDS - vdsat at ss -40 C matches the sweep of a copy within 20 %} -body {
    set op [::biasgentest::run b1 ss_cold]
    list copy [::biasgentest::within [::biasgentest::value $op ss_cold sink_copy_ratio] 1.0 0.001] \
        headroom [::biasgentest::within [::biasgentest::value $op ss_cold hr_sink_mv] \
            [::biasgentest::value $op ss_cold hr_sink_sweep_mv] 0.2]
} -result {copy ok headroom ok}

# ---------------------------------------------------------------------------
# VN time constant and the documents that state it
# ---------------------------------------------------------------------------

test biasgen-vn-tau-methods {VN's R times C and its measured charge decay agree within 2 % at tt} -body {
    set run [::biasgentest::run b7 tt]
    list rc [::biasgentest::within [::biasgentest::value $run tt tau_rc_us] \
        [::biasgentest::value $run tt tau_step_us] 0.02] \
        sum [::biasgentest::within [expr {[::biasgentest::value $run tt r_filter_kohm]
            + [::biasgentest::value $run tt r_x_kohm]}] [::biasgentest::value $run tt r_vn_kohm] 0.01]
} -result {rc ok sum ok}

test biasgen-vn-tau-documents {the study and the README give VN's decoupling and time constant as b7 measures them at tt} -body {
    set run [::biasgentest::run b7 tt]
    set capacitance [::biasgentest::value $run tt c_vn_pf]
    set tau [::biasgentest::value $run tt tau_step_us]
    set study $::biasgentest::study
    set readme $::biasgentest::readme
    set vn [lindex [::biasgentest::row $readme VN] 0]
    if {![regexp {([0-9.]+) pF} $vn -> readmeC] || ![regexp {([0-9.]+) us} $vn -> readmeTau]} {
        error "$readme: the VN row gives no capacitance in pF and time constant in us: '$vn'"
    }
    list study-c [::biasgentest::within [lindex [::biasgentest::row $study "decoupling at VN (pF)"] 0] $capacitance 0.01] \
        study-tau [::biasgentest::within [lindex [::biasgentest::row $study "time constant (us)"] 0] $tau 0.01] \
        readme-c [::biasgentest::within $readmeC $capacitance 0.01] \
        readme-tau [::biasgentest::within $readmeTau $tau 0.01]
} -result {study-c ok study-tau ok readme-c ok readme-tau ok}

# ---------------------------------------------------------------------------
# Restart drift against a second reading
# ---------------------------------------------------------------------------

# tools/settle.tcl reads the drift of the IF common mode and VCM again from
# the waveforms of the 50 % run.  The IF common mode, VN and the four gate
# averages must each move by less than 1 mV at every duty, the settle limit
# of the block's testbench.
test biasgen-restart-drift {at ff 85 C the Tcl drift matches meas within 0.01 mV plus 2 %, and every settle figure is under 1 mV} -body {
    set run [::biasgentest::run b8 ff_hot]
    set duties [::biasgentest::values $run ff_hot duty_pct]
    set limited {ifcm vn gp1 gp2 gn1 gn2}
    foreach node [linsert $limited 1 vcm] {
        set drift($node) [::biasgentest::values $run ff_hot d_${node}_mv]
        if {[llength $drift($node)] != [llength $duties]} {
            error "b8 printed [llength $duties] duties and [llength $drift($node)] figures d_${node}_mv"
        }
    }
    set half [lsearch -exact $duties 50]
    if {$half < 0} {
        error "b8 printed no run at a duty of 50 %"
    }

    # second reading
    set result {}
    foreach node {ifcm vcm} {
        set meas [lindex $drift($node) $half]
        set tcl [::biasgentest::value $run ff_hot tcl_d_${node}_mv]
        lappend result $node [expr {abs($tcl - $meas) <= 0.01 + 0.02 * abs($meas) ? "ok" : "$tcl against $meas"}]
    }

    # settle limit
    for {set index 0} {$index < [llength $duties]} {incr index} {
        set over {}
        foreach node $limited {
            set value [lindex $drift($node) $index]
            if {!(abs($value) < 1.0)} {
                lappend over d_${node}_mv $value
            }
        }
        lappend result [lindex $duties $index] [expr {[llength $over] ? $over : "ok"}]
    }
    set result
} -result {ifcm ok vcm ok 50 ok 48 ok 52 ok}

# ---------------------------------------------------------------------------
# Transient bound
# ---------------------------------------------------------------------------

# A copy of run.sh and of one deck, its text edited by EDIT (a command that
# takes the text), in a root of its own that shares cells/ and tools/
proc ::biasgentest::bounded {name deck edit} {
    set root [file normalize [file join build tests bound $name]]
    file delete -force $root
    file mkdir [file join $root doc studies]
    foreach folder {cells tools} {
        file link -symbolic [file join $root $folder] [file normalize $folder]
    }
    file copy [file join doc studies run.sh] [file join $root doc studies]
    set text [read [file join doc studies $deck]]
    set edited [{*}$edit $text]
    if {$edited eq $text} {
        error "$deck: the edit changed nothing"
    }
    set out [open [file join $root doc studies $deck] w]
    puts -nonewline $out $edited
    close $out
    return $root
}

# Runs the copy's run.sh on one case and corner; {status, last line of
# its output, length of its summary}
proc ::biasgentest::runBounded {root case corner} {
    set status 0
    try {
        set output [exec env RP_STUDY_OUT=[file join $root out] \
            [file join $root doc studies run.sh] $case $corner 2>@1]
    } trap CHILDSTATUS {output options} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    set lines [split [string trim $output] \n]
    if {[lindex $lines end] eq "child process exited abnormally"} {
        set lines [lrange $lines 0 end-1]
    }
    set summary [file join $root out $case summary.txt]
    list $status [lindex $lines end] \
        [expr {[file exists $summary] ? [string length [read $summary]] : "none"}]
}

# deck edits: every count set to COUNT, or every count removed
proc ::biasgentest::count {count text} {
    regsub -all -line {^([ \t]*stop[ \t]+after[ \t]+)[0-9]+[ \t]*$} $text "\\1$count"
}

proc ::biasgentest::unbound {text} {
    regsub -all -line {^[ \t]*stop[ \t]+after[ \t]+[0-9]+[ \t]*$} $text ""
}

# b7's decay takes about 2,000 points, so 100 stops it early
test biasgen-bound-count {a tran stopped by its count fails run.sh with the count and writes no figures} -body {
    set root [::biasgentest::bounded count b7_vn_tau.sp {::biasgentest::count 100}]
    ::biasgentest::runBounded $root b7 tt
} -match glob -result {1 {b7 tt: a tran reached its bound of 100 time points before its stop time and gives no figures, see */b7/tt/run.log} 0}

test biasgen-bound-deck {run directly, a deck stopped by its count quits before its figures} -body {
    set root [::biasgentest::bounded deck b7_vn_tau.sp {::biasgentest::count 100}]
    ::biasgentest::runBounded $root b7 tt
    set dir [file join $root out b7 tt]
    set status 0
    try {
        set log [exec sh -c "cd $dir && SPICE_USERINIT_DIR=$dir exec ngspice -b b7_vn_tau.sp" 2>@1]
    } trap CHILDSTATUS {log options} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    list $status [regexp -line {^tran ended short of its stop time 10u$} $log] \
        [regexp {tau_step_us} $log]
} -result {1 1 0}

test biasgen-bound-short {a tran that ends short of its stop time without reaching its count fails} -body {
    set root [::biasgentest::bounded short b7_vn_tau.sp {string map {{tran 5n 10u 0 5n} {tran 5n 5u 0 5n}}}]
    ::biasgentest::runBounded $root b7 tt
} -match glob -result {1 {b7 tt: a tran did not reach its stop time and gives no figures, see */b7/tt/run.log} 0}

test biasgen-bound-missing {a deck whose tran has no count is refused before it runs} -body {
    set root [::biasgentest::bounded missing b7_vn_tau.sp ::biasgentest::unbound]
    ::biasgentest::runBounded $root b7 tt
} -result {1 {b7: every tran needs a stop after N line before it} none}

cleanupTests
