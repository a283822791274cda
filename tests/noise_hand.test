# ---------------------------------------------------------------------------
# noise_hand.test: the noise bench's integration against kT/C
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

namespace eval ::noisetest {
    variable boltzmann 1.380649e-23
    variable kelvin    273.15
    variable number    {[+-]?[0-9]+(?:\.[0-9]*)?(?:[eE][+-]?[0-9]+)?}
}

# The analysis and the scaling of the figure, as the noise bench writes them
proc ::noisetest::setup {text} {
    if {![regexp -line {^\s*noise\s+v\(vn\)\s+\S+\s+(dec\s+\S+\s+\S+\s+\S+)\s*$} $text -> sweep]} {
        error "the noise bench has no noise line of v(vn)"
    }
    if {![regexp -line {^\s*let\s+vn_uvrms\s*=\s*(\S+)\s*\*\s*onoise_total\s*$} $text -> scale]} {
        error "the noise bench has no vn_uvrms line"
    }
    return [list $sweep $scale]
}

# The R-C deck with the bench's analysis and scale written in.  Only
# lines that hold nothing but NOISE or SCALE are replaced, and both must be there.
proc ::noisetest::deck {template sweep scale} {
    set out $template
    foreach {mark line} [list NOISE "noise v(out) vin $sweep" \
            SCALE "let ktc_uvrms = $scale * onoise_total"] {
        if {![regsub -line "^\[ \t\]*$mark\[ \t\]*\$" $out $line out]} {
            error "the R-C deck has no $mark line"
        }
    }
    return $out
}

proc ::noisetest::figure {log name} {
    variable number
    set found {}
    foreach line [split $log \n] {
        if {[regexp "^\\s*$name\\s*=\\s*($number)\\s*\$" $line -> value]} {
            lappend found $value
        }
    }
    if {[llength $found] != 1} {
        error "ngspice printed $name [llength $found] times"
    }
    return [lindex $found 0]
}

proc ::noisetest::read {file} {
    set in [open $file r]
    try {
        return [::read $in]
    } finally {
        close $in
    }
}

test noise-hand-setup {the bench's sweep and scale are read} -body {
    ::noisetest::setup "noise v(vn) iref_ideal dec 20 1k 100meg\nlet vn_uvrms = 1e6 * onoise_total\n"
} -result {{dec 20 1k 100meg} 1e6}

test noise-hand-setup-missing {a bench without its noise line fails} -body {
    catch {::noisetest::setup "let vn_uvrms = 1e6 * onoise_total\n"} message
    set message
} -result {the noise bench has no noise line of v(vn)}

test noise-hand-setup-scale {a bench without its scale line fails} -body {
    catch {::noisetest::setup "noise v(vn) iref_ideal dec 20 1k 100meg\n"} message
    set message
} -result {the noise bench has no vn_uvrms line}

test noise-hand-deck-marks {the marks are replaced on their own lines only} -body {
    ::noisetest::deck "* the NOISE line\nNOISE\nSCALE\n" {dec 20 1k 100meg} 1e6
} -result "* the NOISE line\nnoise v(out) vin dec 20 1k 100meg\nlet ktc_uvrms = 1e6 * onoise_total\n"

test noise-hand-deck-missing {an R-C deck without its SCALE line fails} -body {
    catch {::noisetest::deck "NOISE\n" {dec 20 1k 100meg} 1e6} message
    set message
} -result {the R-C deck has no SCALE line}

test noise-hand-figure-twice {a figure printed twice fails} -body {
    catch {::noisetest::figure "ktc_uvrms = 20.1\nktc_uvrms = 20.2\n" ktc_uvrms} message
    set message
} -result {ngspice printed ktc_uvrms 2 times}

test noise-hand-figure-garbled {a garbled figure is not read} -body {
    catch {::noisetest::figure "ktc_uvrms = 2.0e+\n" ktc_uvrms} message
    set message
} -result {ngspice printed ktc_uvrms 0 times}

# 10 pF at 27 C: sqrt(kT/C) = 20.36 uV; a factor of 2 in power is 41 % off
test noise-hand-ktc {the noise bench's set-up integrates an R-C to sqrt(kT/C) within 2 %} -body {
    lassign [::noisetest::setup [::noisetest::read [file join benches noise.sp]]] sweep scale
    set text [::noisetest::deck [::noisetest::read [file join benches ktc.sp]] $sweep $scale]
    set dir [file join build tests ktc]
    file mkdir $dir
    file copy -force [file join benches .spiceinit] $dir
    set out [open [file join $dir ktc.sp] w]
    puts -nonewline $out $text
    close $out
    if {[catch {exec sh -c "cd $dir && exec ngspice -b ktc.sp" 2>@1} log]} {
        error "ngspice on the R-C deck failed: [lrange [split $log \n] end-5 end]"
    }
    set simulated [::noisetest::figure $log ktc_uvrms]
    set hand [expr {1e6 * sqrt($::noisetest::boltzmann * ($::noisetest::kelvin + 27) / 10e-12)}]
    expr {abs($simulated / $hand - 1) <= 0.02}
} -result 1

cleanupTests
