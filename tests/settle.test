# ---------------------------------------------------------------------------
# settle.test: the settled-step reader on synthetic waveforms
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [pwd] tools settle.tcl]

namespace eval ::settletest {
    variable out [file join build tests settle]
    variable pi  3.14159265358979
    file mkdir $out
}

# Writes wrdata lines of a waveform given as an expression of t, sampled
# every 5 ns from 0 to end; returns the file's path
proc ::settletest::wave {name end body} {
    variable out
    set file [file join $out $name.dat]
    set lines {}
    set count [expr {int(round($end / 5e-9))}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i * 5e-9}]
        lappend lines [format " %.8e  %.8e " $t [apply [list t "variable pi\n$body" ::settletest] $t]]
    }
    write $file [join $lines \n]\n
    return $file
}

proc ::settletest::write {file text} {
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
}

# A falling step of 1 V at 0.2 us, settled at -1 V.  A bump of the
# given height (in volts, away from the settled value) rises at from and
# falls by to.
proc ::settletest::bump {t from to height} {
    if {$t <= 0.2e-6} {
        return 0.0
    }
    set value [expr {-1.0 + exp(-($t - 0.2e-6) / 20e-9)}]
    if {$t >= $from && $t <= $to} {
        set value [expr {$value + $height}]
    }
    return $value
}

# Flat at 0, then the given level from 1 us until to, then back at 0
proc ::settletest::away {t to level} {
    expr {$t >= 1e-6 && $t <= $to ? $level : 0.0}
}

proc ::settletest::figures {file args} {
    set figures [rp::settle::step $file -at 0.2e-6 -window 2e-6 {*}$args]
    dict set figures settle [expr {1e6 * [dict get $figures settle]}]
    return [lmap key {step settle dip ring} {
        format %.4g [dict get $figures $key]
    }]
}

proc ::settletest::message {script} {
    if {![catch {uplevel 1 $script} message]} {
        error "the reader returned figures: $message"
    }
    return $message
}

# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

# Rings at 1 MHz and decays with 1 us.  At 1.19 us the step reads 0.63 V
# of its 1 V.  The last peak over a tenth, 2 us after the step, falls
# under it 2.098 us after the step.  The dip is 1 + 0.614 at 0.475 us and
# the ring 0.372 at 0.975 us.
test settle-ringing {a ringing step is read where it has settled, not at a fixed time} -body {
    set file [::settletest::wave ringing 8e-6 {
        expr {$t <= 0.2e-6 ? 0.0
            : -1.0 + exp(-($t - 0.2e-6) / 1e-6) * cos(2 * $pi * 1e6 * ($t - 0.2e-6))}
    }]
    set figures [rp::settle::step $file -at 0.2e-6 -window 2e-6]
    set early [expr {-1.0 + exp(-0.99) * cos(2 * $::settletest::pi * 0.99)}]
    list [format %.4f [dict get $figures step]] \
        [format %.2f [expr {1e6 * [dict get $figures settle]}]] \
        [format %.2f [expr {-$early}]] \
        [format %.3f [dict get $figures dip]] [format %.3f [dict get $figures ring]]
} -result {0.9999 2.10 0.63 1.614 0.372}

# The bump ends at 3.0 us and the band is entered 5 ps later
test settle-band-past {a bump just past a tenth of the step at 3 us moves the settling time there} -body {
    set file [::settletest::wave bump_past 6e-6 {::settletest::bump $t 2.8975e-6 3.0025e-6 0.1001}]
    ::settletest::figures $file
} -result {1 2.8 1 0.1001}

test settle-band-inside {the same bump just inside a tenth of the step leaves the settling time early} -body {
    set file [::settletest::wave bump_inside 6e-6 {::settletest::bump $t 2.8975e-6 3.0025e-6 0.0999}]
    ::settletest::figures $file
} -result {1 0.04616 1 0.0999}

# The window ends at 3.01 us; entries at 3.0125 and 3.0075 us
test settle-window-past {settling just under one window before the end fails} -body {
    set file [::settletest::wave window_past 5.01e-6 {::settletest::bump $t 2.8975e-6 3.0125e-6 0.2}]
    string map [list $file FILE] [::settletest::message {::settletest::figures $file}]
} -result {FILE: does not settle inside the run: it stays within 0.1 of the step (-1 V) of its final value only from 3.012e-06 s, less than the window of 2e-06 s before the run's end at 5.01e-06 s}

test settle-window-inside {settling just over one window before the end is read} -body {
    set file [::settletest::wave window_inside 5.01e-6 {::settletest::bump $t 2.8975e-6 3.0075e-6 0.2}]
    ::settletest::figures $file
} -result {1 2.807 1 0.2}

test settle-never {a waveform still ringing at the run's end fails, with no figure} -body {
    set file [::settletest::wave never 6e-6 {
        expr {$t <= 0.2e-6 ? 0.0 : -1.0 + 0.5 * sin(2 * $pi * 1e6 * ($t - 0.2e-6))}
    }]
    regexp {^\S+: does not settle inside the run: } [::settletest::message {::settletest::figures $file}]
} -result 1

test settle-ramp {a waveform still drifting at the run's end fails} -body {
    set file [::settletest::wave ramp 6e-6 {expr {$t <= 0.2e-6 ? 0.0 : -($t - 0.2e-6) / 1e-6}}]
    regexp {: does not settle inside the run: } [::settletest::message {::settletest::figures $file}]
} -result 1

test settle-no-step {a waveform that ends where it started has no step} -body {
    set file [::settletest::wave flat 6e-6 {expr {0.25}}]
    string map [list $file FILE] [::settletest::message {::settletest::figures $file}]
} -result {FILE: the waveform ends where it started, so there is no step to settle}

# ---------------------------------------------------------------------------
# Absolute band, -tol
# ---------------------------------------------------------------------------

# Without the bump the step is within 1 mV 20 ns x ln 1000 (0.138 us) after
# it.  The bump ends at 3.0 us and the band is entered 5 ps later.
test settle-tol-past {a bump just past -tol at 3 us moves the settling time there} -body {
    set file [::settletest::wave tol_past 6e-6 {::settletest::bump $t 2.8975e-6 3.0025e-6 1.001e-3}]
    ::settletest::figures $file -tol 1e-3
} -result {1 2.8 1 0.001001}

test settle-tol-inside {the same bump just inside -tol leaves the settling time early} -body {
    set file [::settletest::wave tol_inside 6e-6 {::settletest::bump $t 2.8975e-6 3.0025e-6 0.999e-3}]
    ::settletest::figures $file -tol 1e-3
} -result {1 0.1383 1 0.000999}

test settle-tol-return-past {an excursion just past -tol that ends where it started settles as it returns} -body {
    set file [::settletest::wave return_past 6e-6 {::settletest::away $t 3.0025e-6 -1.001e-3}]
    ::settletest::figures $file -tol 1e-3
} -result {0 2.8 0.001001 0}

test settle-tol-return-inside {the same excursion just inside -tol never leaves, so it settles at once} -body {
    set file [::settletest::wave return_inside 6e-6 {::settletest::away $t 3.0025e-6 -0.999e-3}]
    ::settletest::figures $file -tol 1e-3
} -result {0 0 0.000999 0}

test settle-tol-flat {a flat waveform read with -tol has a step and a settling time of 0} -body {
    set file [::settletest::wave tol_flat 6e-6 {expr {0.25}}]
    ::settletest::figures $file -tol 1e-3
} -result {0 0 0 0}

# A waveform that ends where it started takes the direction of its
# greatest excursion, whichever comes first.  The last excursion ends at
# 2 us and is interpolated back into the band at 1.9975 us (from +2 mV)
# and 1.99833 us (from -3 mV).
test settle-tol-return-larger-first {the larger of two excursions of a returning waveform is the dip when it comes first} -body {
    set file [::settletest::wave return_first 6e-6 {
        expr {$t < 1e-6 ? 0.0 : ($t < 1.5e-6 ? -3e-3 : ($t < 2e-6 ? 2e-3 : 0.0))}
    }]
    ::settletest::figures $file -tol 1e-3
} -result {0 1.797 0.003 0.002}

test settle-tol-return-larger-last {the larger of two excursions of a returning waveform is the dip when it comes last} -body {
    set file [::settletest::wave return_last 6e-6 {
        expr {$t < 1e-6 ? 0.0 : ($t < 1.5e-6 ? 2e-3 : ($t < 2e-6 ? -3e-3 : 0.0))}
    }]
    ::settletest::figures $file -tol 1e-3
} -result {0 1.798 0.003 0}

# A residue of 0.5 uV above the start would make the dip 0 in the step's
# direction
test settle-tol-small-step {a step within -tol takes the dip from the greatest excursion} -body {
    set file [::settletest::wave small_step 6e-6 {
        expr {$t < 1e-6 ? 0.0 : ($t < 2e-6 ? -44e-3 : 0.5e-6)}
    }]
    ::settletest::figures $file -tol 1e-3
} -result {5e-07 1.8 0.044 0}

test settle-tol-step-past {a step just past -tol keeps the step's direction} -body {
    set file [::settletest::wave tol_step_past 6e-6 {
        expr {$t < 1e-6 ? 0.0 : ($t < 2e-6 ? -44e-3 : 1.001e-3)}
    }]
    ::settletest::figures $file -tol 1e-3
} -result {0.001001 1.8 0.001001 0}

# The window ends at 3.01 us; entries at 3.010005 and 3.005005 us
test settle-tol-window-past {with -tol, settling just under one window before the end fails} -body {
    set file [::settletest::wave tol_window_past 5.01e-6 {::settletest::bump $t 2.8975e-6 3.0125e-6 1.001e-3}]
    string map [list $file FILE] [::settletest::message {::settletest::figures $file -tol 1e-3}]
} -result {FILE: does not settle inside the run: it stays within 0.001 V of its final value only from 3.01e-06 s, less than the window of 2e-06 s before the run's end at 5.01e-06 s}

test settle-tol-window-inside {with -tol, settling just over one window before the end is read} -body {
    set file [::settletest::wave tol_window_inside 5.01e-6 {::settletest::bump $t 2.8975e-6 3.0075e-6 1.001e-3}]
    ::settletest::figures $file -tol 1e-3
} -result {1 2.805 1 0.001001}

# ---------------------------------------------------------------------------
# Greatest excursions, in both orders and both directions
# ---------------------------------------------------------------------------

test settle-dip-larger-first {the larger of two dips is the dip when it comes first} -body {
    set file [::settletest::wave dips_first 6e-6 {
        expr {$t <= 0.2e-6 ? 0.0 : ($t < 0.5e-6 ? -3.0 : ($t < 0.8e-6 ? -0.5 : ($t < 1.1e-6 ? -2.0 : -1.0)))}
    }]
    ::settletest::figures $file
} -result {1 0.8995 3 0.5}

test settle-dip-larger-last {the larger of two dips is the dip when it comes last} -body {
    set file [::settletest::wave dips_last 6e-6 {
        expr {$t <= 0.2e-6 ? 0.0 : ($t < 0.5e-6 ? -2.0 : ($t < 0.8e-6 ? -0.5 : ($t < 1.1e-6 ? -3.0 : -1.0)))}
    }]
    ::settletest::figures $file
} -result {1 0.8998 3 0}

test settle-rising {a rising step gives the same figures as its mirror image} -body {
    set file [::settletest::wave rising 6e-6 {
        expr {$t <= 0.2e-6 ? 0.0 : ($t < 0.5e-6 ? 3.0 : ($t < 0.8e-6 ? 0.5 : 1.0))}
    }]
    ::settletest::figures $file
} -result {1 0.599 3 0.5}

# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

test settle-missing {a missing file fails and names it} -body {
    ::settletest::message {rp::settle::step [file join $::settletest::out none.dat] -at 0.2e-6 -window 2e-6}
} -result {build/tests/settle/none.dat: no such file}

test settle-empty {an empty file fails} -body {
    set file [file join $::settletest::out empty.dat]
    ::settletest::write $file ""
    ::settletest::message {rp::settle::step $file -at 0.2e-6 -window 2e-6}
} -result {build/tests/settle/empty.dat: no samples}

test settle-garbled {a garbled line fails and names its line} -body {
    set file [file join $::settletest::out garbled.dat]
    ::settletest::write $file " 0.0e+00  1.0e-01 \n 1.0e-09  1.0e-0x \n"
    ::settletest::message {rp::settle::step $file -at 0.2e-6 -window 2e-6}
} -result {build/tests/settle/garbled.dat:2: not a time and a value: '1.0e-09  1.0e-0x'}

test settle-two-vectors {a file of two vectors is not read as one} -body {
    set file [file join $::settletest::out two.dat]
    ::settletest::write $file " 0.0e+00  1.0e-01  0.0e+00  2.0e-01 \n"
    ::settletest::message {rp::settle::step $file -at 0.2e-6 -window 2e-6}
} -result {build/tests/settle/two.dat:1: not a time and a value: '0.0e+00  1.0e-01  0.0e+00  2.0e-01'}

test settle-time-back {time that runs back fails} -body {
    set file [file join $::settletest::out back.dat]
    ::settletest::write $file " 0.0e+00  1.0e-01 \n 2.0e-09  1.0e-01 \n 1.0e-09  1.0e-01 \n"
    ::settletest::message {rp::settle::step $file -at 0.2e-6 -window 2e-6}
} -result {build/tests/settle/back.dat:3: time 1.0e-09 comes before 2.0e-09}

test settle-nothing-before {a waveform that starts after the step fails} -body {
    set file [file join $::settletest::out late.dat]
    ::settletest::write $file " 3.0e-07  1.0e-01 \n 9.0e-06  0.0e-01 \n"
    ::settletest::message {rp::settle::step $file -at 0.2e-6 -window 2e-6}
} -result {build/tests/settle/late.dat: no sample at or before the step at 0.2e-6 s}

test settle-option-missing {a reading without its window fails} -body {
    ::settletest::message {rp::settle::step none.dat -at 0.2e-6}
} -result {-window is required}

test settle-option-bad {a window that is not a number fails} -body {
    ::settletest::message {rp::settle::step none.dat -at 0.2e-6 -window 2us}
} -result {-window must be a number of at least 0, not '2us'}

test settle-option-negative {a window below 0 fails} -body {
    ::settletest::message {rp::settle::step none.dat -at 0.2e-6 -window -1e-9}
} -result {-window must be a number of at least 0, not '-1e-9'}

test settle-option-unknown {an unknown option fails} -body {
    ::settletest::message {rp::settle::step none.dat -at 0.2e-6 -tail 2e-6}
} -result {unknown option -tail: must be -at, -window, -band or -tol}

test settle-tol-zero {a tolerance of 0 fails} -body {
    ::settletest::message {rp::settle::step none.dat -at 0.2e-6 -window 2e-6 -tol 0}
} -result {-tol must be a finite number above 0 (volts), not '0'}

test settle-tol-negative {a tolerance below 0 fails} -body {
    ::settletest::message {rp::settle::step none.dat -at 0.2e-6 -window 2e-6 -tol -1e-3}
} -result {-tol must be a finite number above 0 (volts), not '-1e-3'}

test settle-tol-bad {a tolerance that is not a number fails} -body {
    ::settletest::message {rp::settle::step none.dat -at 0.2e-6 -window 2e-6 -tol 1mV}
} -result {-tol must be a finite number above 0 (volts), not '1mV'}

test settle-tol-nan {a tolerance of NaN or Inf fails} -body {
    list [::settletest::message {rp::settle::step none.dat -at 0.2e-6 -window 2e-6 -tol NaN}] \
        [::settletest::message {rp::settle::step none.dat -at 0.2e-6 -window 2e-6 -tol Inf}]
} -result {{-tol must be a finite number above 0 (volts), not 'NaN'} {-tol must be a finite number above 0 (volts), not 'Inf'}}

test settle-tol-empty {a tolerance given as an empty string fails} -body {
    ::settletest::message {rp::settle::step none.dat -at 0.2e-6 -window 2e-6 -tol {}}
} -result {-tol must be a finite number above 0 (volts), not ''}

test settle-tol-no-value {a -tol without its value fails} -body {
    ::settletest::message {rp::settle::step none.dat -at 0.2e-6 -window 2e-6 -tol}
} -result {option -tol has no value}

test settle-tol-with-band {-tol with -band fails, in either order} -body {
    list [::settletest::message {rp::settle::step none.dat -at 0.2e-6 -window 2e-6 -tol 1e-3 -band 0.1}] \
        [::settletest::message {rp::settle::step none.dat -at 0.2e-6 -window 2e-6 -band 0.1 -tol 1e-3}]
} -result [lrepeat 2 {-band and -tol cannot both be given: -band is a fraction of the step, -tol a band in volts}]

# ---------------------------------------------------------------------------
# Command line, as run.sh calls it
# ---------------------------------------------------------------------------

test settle-command-line {the command prints the figures in mV and us} -body {
    set file [::settletest::wave command 6e-6 {::settletest::bump $t 2.8975e-6 3.0025e-6 0.1001}]
    exec tclsh [file join tools settle.tcl] $file -at 0.2e-6 -window 2e-6
} -result "dip_mv = 1000.0000\nring_mv = 100.1000\nstep_mv = 1000.0000\nsettle_us = 2.8000"

test settle-command-line-tol {the command reads -tol and prints a step of 0 for a waveform that returns} -body {
    set file [::settletest::wave command_tol 6e-6 {::settletest::away $t 3.0025e-6 -1.001e-3}]
    exec tclsh [file join tools settle.tcl] $file -at 0.2e-6 -window 2e-6 -tol 1e-3
} -result "dip_mv = 1.0010\nring_mv = 0.0000\nstep_mv = 0.0000\nsettle_us = 2.8000"

test settle-command-line-fails {the command fails with the reader's message and no figure} -body {
    list [catch {exec tclsh [file join tools settle.tcl] none.dat -at 0.2e-6 -window 2e-6} message] $message
} -result {1 {settle: none.dat: no such file}}

cleanupTests
