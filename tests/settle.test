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
# Drift over a window
# ---------------------------------------------------------------------------

# Writes a waveform given as a flat list t v t v ..., at full precision
proc ::settletest::points {name samples} {
    variable out
    set file [file join $out $name.dat]
    set lines {}
    foreach {t v} $samples {
        lappend lines [format " %.15e  %.15e " $t $v]
    }
    write $file [join $lines \n]\n
    return $file
}

# 0.5 V plus 10 mV/us, sampled every step from start to stop
proc ::settletest::ramp {name start stop step} {
    set samples {}
    set count [expr {int(round(($stop - $start) / $step))}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$start + $i * $step}]
        lappend samples $t [expr {0.5 + 1e4 * $t}]
    }
    points $name $samples
}

# 0.6 V plus amplitude times exp(-t / 50 ns), in steps of 10 and 40 ps
# taken in turn
proc ::settletest::decay {name amplitude} {
    set samples {}
    set t 0.0
    for {set i 0} {$t <= 140e-9} {incr i} {
        lappend samples $t [expr {0.6 + $amplitude * exp(-$t / 50e-9)}]
        set t [expr {$t + ($i % 2 ? 40e-12 : 10e-12)}]
    }
    points $name $samples
}

# A 2.4 GHz square wave from 0.2 to 1.0 V, high for 30 % of each period
# with 20 ps edges.  Each period is sampled at its four corners, and also
# every 2 ps along both edges in 35 to 45 ns and every 5 ps throughout in
# 125 to 135 ns.
proc ::settletest::square {name} {
    set period [expr {1 / 2.4e9}]
    set edge 20e-12
    set fall [expr {0.3 * $period}]
    set samples {}
    for {set k 0} {$k * $period <= 140e-9} {incr k} {
        set base [expr {$k * $period}]
        set phases [list 0.0 $edge $fall [expr {$fall + $edge}]]
        if {$base >= 35e-9 && $base < 45e-9} {
            for {set j 1} {$j < 10} {incr j} {
                lappend phases [expr {$j * 2e-12}] [expr {$fall + $j * 2e-12}]
            }
        } elseif {$base >= 125e-9 && $base < 135e-9} {
            for {set phase 5e-12} {$phase < $period} {set phase [expr {$phase + 5e-12}]} {
                lappend phases $phase
            }
        }
        foreach phase [lsort -real $phases] {
            lappend samples [expr {$base + $phase}] [squareAt $phase $edge $fall]
        }
    }
    points $name $samples
}

proc ::settletest::squareAt {phase edge fall} {
    if {$phase < $edge} {
        return [expr {0.2 + 0.8 * $phase / $edge}]
    } elseif {$phase < $fall} {
        return 1.0
    } elseif {$phase < $fall + $edge} {
        return [expr {1.0 - 0.8 * ($phase - $fall) / $edge}]
    }
    return 0.2
}

# Unweighted mean of the samples from start to stop
proc ::settletest::sampleMean {file start stop} {
    set sum 0.0
    set count 0
    foreach {t v} [rp::settle::samples $file] {
        if {$t >= $start && $t <= $stop} {
            set sum [expr {$sum + $v}]
            incr count
        }
    }
    expr {$sum / $count}
}

# "ok" when a figure lies within tolerance of the value worked out by hand
proc ::settletest::near {figures key expected tolerance} {
    set value [dict get $figures $key]
    expr {abs($value - $expected) <= $tolerance ? "ok" : $value}
}

# The mean of 0.6 + A exp(-t / 50 ns) over [a, a + 10 ns] is
#     0.6 + 5 A (1 - e^-0.2) e^(-a / 50 ns) = 0.6 + 0.906346 A e^(-a / 50 ns)
# so the first tenth (a = 35 ns) reads 0.6 + 0.450077 A, the last (a = 125 ns)
# 0.6 + 0.074397 A, and the drift is -0.375681 A.  A = 2.6645 mV falls by
# 1.00100 mV, and A = -2.6590 mV rises by 0.99894 mV.
test settle-drift-decay-past {a decay just past 1 mV over the window reads as worked out by hand} -body {
    set file [::settletest::decay decay_past 2.6645e-3]
    set figures [rp::settle::drift $file -from 35e-9 -to 135e-9]
    list [format %.4f [expr {1e3 * [dict get $figures drift]}]] \
        [::settletest::near $figures drift -1.00100e-3 1e-8] \
        [::settletest::near $figures first [expr {0.6 + 0.450077 * 2.6645e-3}] 1e-8] \
        [::settletest::near $figures last [expr {0.6 + 0.074397 * 2.6645e-3}] 1e-8]
} -result {-1.0010 ok ok ok}

test settle-drift-decay-inside {a rise just inside 1 mV over the window reads as worked out by hand} -body {
    set file [::settletest::decay decay_inside -2.6590e-3]
    set figures [rp::settle::drift $file -from 35e-9 -to 135e-9]
    list [format %.4f [expr {1e3 * [dict get $figures drift]}]] \
        [::settletest::near $figures drift 0.99894e-3 1e-8] \
        [::settletest::near $figures first [expr {0.6 - 0.450077 * 2.6590e-3}] 1e-8] \
        [::settletest::near $figures last [expr {0.6 - 0.074397 * 2.6590e-3}] 1e-8]
} -result {0.9989 ok ok ok}

# Samples every 6.1 ns miss every edge of the parts, so each edge is
# interpolated.  The tenths are centred on 40 and 130 ns and the quarters
# on 47.5 and 122.5 ns, 90 and 75 ns apart at 10 mV/us.
test settle-drift-ramp {a ramp drifts by its slope times the distance between the parts} -body {
    set file [::settletest::ramp drift_ramp 0 140.3e-9 6.1e-9]
    set tenths [rp::settle::drift $file -from 35e-9 -to 135e-9]
    set quarters [rp::settle::drift $file -from 35e-9 -to 135e-9 -parts 4]
    list [::settletest::near $tenths first 0.5004 1e-12] [::settletest::near $tenths last 0.5013 1e-12] \
        [::settletest::near $tenths drift 0.9e-3 1e-12] [::settletest::near $quarters drift 0.75e-3 1e-12]
} -result {ok ok ok ok}

# Each tenth holds exactly 24 periods, so both time-weighted means are
# 0.2 + 0.3 x 0.8 = 0.44 V.  The samples crowd on the edges in the first
# tenth, which lifts its sample mean to 0.6 V, against 0.45 V in the last.
test settle-drift-square {a square wave of whole periods in each tenth has no drift, though its sample means differ} -body {
    set file [::settletest::square square]
    set figures [rp::settle::drift $file -from 35e-9 -to 135e-9]
    set sampled [expr {[::settletest::sampleMean $file 125e-9 135e-9] - [::settletest::sampleMean $file 35e-9 45e-9]}]
    list [::settletest::near $figures first 0.44 1e-9] [::settletest::near $figures last 0.44 1e-9] \
        [::settletest::near $figures drift 0.0 1e-9] [format %.3f $sampled]
} -result {ok ok ok -0.151}

test settle-drift-short {a window just above zero width is read} -body {
    set file [::settletest::ramp short_window 0 140.3e-9 6.1e-9]
    ::settletest::near [rp::settle::drift $file -from 35e-9 -to 35.001e-9] drift 9e-9 1e-15
} -result ok

# ---------------------------------------------------------------------------
# Drift, bad input
# ---------------------------------------------------------------------------

test settle-drift-missing {a missing file fails and names it} -body {
    ::settletest::message {rp::settle::drift [file join $::settletest::out none.dat] -from 35e-9 -to 135e-9}
} -result {build/tests/settle/none.dat: no such file}

test settle-drift-empty {an empty file fails} -body {
    set file [file join $::settletest::out drift_empty.dat]
    ::settletest::write $file ""
    ::settletest::message {rp::settle::drift $file -from 35e-9 -to 135e-9}
} -result {build/tests/settle/drift_empty.dat: no samples}

test settle-drift-garbled {a garbled line fails and names its line} -body {
    set file [file join $::settletest::out drift_garbled.dat]
    ::settletest::write $file " 0.0e+00  6.0e-01 \n 1.0e-09  6.0e-0l \n 2.0e-07  6.0e-01 \n"
    ::settletest::message {rp::settle::drift $file -from 35e-9 -to 135e-9}
} -result {build/tests/settle/drift_garbled.dat:2: not a time and a value: '1.0e-09  6.0e-0l'}

test settle-drift-from-missing {a reading without -from fails} -body {
    ::settletest::message {rp::settle::drift none.dat -to 135e-9}
} -result {-from is required}

test settle-drift-to-missing {a reading without -to fails} -body {
    ::settletest::message {rp::settle::drift none.dat -from 35e-9 -parts 10}
} -result {-to is required}

test settle-drift-from-bad {a -from that is not a number fails} -body {
    list [::settletest::message {rp::settle::drift none.dat -from 35ns -to 135e-9}] \
        [::settletest::message {rp::settle::drift none.dat -from NaN -to 135e-9}]
} -result {{-from must be a finite number (seconds), not '35ns'} {-from must be a finite number (seconds), not 'NaN'}}

test settle-drift-to-bad {a -to that is not a number fails} -body {
    list [::settletest::message {rp::settle::drift none.dat -from 35e-9 -to {}}] \
        [::settletest::message {rp::settle::drift none.dat -from 35e-9 -to Inf}]
} -result {{-to must be a finite number (seconds), not ''} {-to must be a finite number (seconds), not 'Inf'}}

test settle-drift-to-not-after {a -to equal to or before -from fails} -body {
    list [::settletest::message {rp::settle::drift none.dat -from 35e-9 -to 35e-9}] \
        [::settletest::message {rp::settle::drift none.dat -from 135e-9 -to 35e-9}]
} -result {{-to (35e-9 s) must be greater than -from (35e-9 s)} {-to (35e-9 s) must be greater than -from (135e-9 s)}}

test settle-drift-parts-bad {-parts below 2 or not a whole number fails} -body {
    lmap parts {1 0 2.5 ten {}} {
        ::settletest::message {rp::settle::drift none.dat -from 35e-9 -to 135e-9 -parts $parts}
    }
} -result {{-parts must be an integer of at least 2, not '1'} {-parts must be an integer of at least 2, not '0'} {-parts must be an integer of at least 2, not '2.5'} {-parts must be an integer of at least 2, not 'ten'} {-parts must be an integer of at least 2, not ''}}

test settle-drift-parts-two {-parts 2 compares the two halves} -body {
    set file [::settletest::ramp halves 0 140.3e-9 6.1e-9]
    ::settletest::near [rp::settle::drift $file -from 35e-9 -to 135e-9 -parts 2] drift 0.5e-3 1e-12
} -result ok

test settle-drift-option-unknown {an unknown option fails} -body {
    ::settletest::message {rp::settle::drift none.dat -from 35e-9 -to 135e-9 -name x}
} -result {unknown option -name: must be -from, -to or -parts}

test settle-drift-no-value {an option without its value fails} -body {
    ::settletest::message {rp::settle::drift none.dat -from 35e-9 -to}
} -result {option -to has no value}

test settle-drift-starts-late {a waveform that starts just after -from fails} -body {
    set file [::settletest::ramp starts_late 35.01e-9 140e-9 5e-12]
    string map [list $file FILE] [::settletest::message {rp::settle::drift $file -from 35e-9 -to 135e-9}]
} -result {FILE: the waveform starts at 3.501e-08 s, after -from 3.5e-08 s}

test settle-drift-starts-at {a waveform that starts at -from is read} -body {
    set file [::settletest::ramp starts_at 35e-9 140e-9 5e-12]
    ::settletest::near [rp::settle::drift $file -from 35e-9 -to 135e-9] drift 0.9e-3 1e-12
} -result ok

test settle-drift-ends-early {a waveform that ends just before -to fails} -body {
    set file [::settletest::ramp ends_early 0 134.99e-9 5e-12]
    string map [list $file FILE] [::settletest::message {rp::settle::drift $file -from 35e-9 -to 135e-9}]
} -result {FILE: the waveform ends at 1.3499e-07 s, before -to 1.35e-07 s}

test settle-drift-ends-at {a waveform that ends at -to is read} -body {
    set file [::settletest::ramp ends_at 0 135e-9 5e-12]
    ::settletest::near [rp::settle::drift $file -from 35e-9 -to 135e-9] drift 0.9e-3 1e-12
} -result ok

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

test settle-command-line-drift {the drift command prints the drift in mV} -body {
    set file [::settletest::ramp command_drift 0 140.3e-9 6.1e-9]
    exec tclsh [file join tools settle.tcl] drift $file -from 35e-9 -to 135e-9
} -result "drift_mv = 0.9000"

test settle-command-line-drift-name {the drift command prints under the name given, wherever -name stands} -body {
    set file [::settletest::ramp command_name 0 140.3e-9 6.1e-9]
    list [exec tclsh [file join tools settle.tcl] drift $file -from 35e-9 -to 135e-9 -name tcl_d_ifcm_mv] \
        [exec tclsh [file join tools settle.tcl] drift $file -name tcl_d_vcm_mv -parts 4 -from 35e-9 -to 135e-9]
} -result {{tcl_d_ifcm_mv = 0.9000} {tcl_d_vcm_mv = 0.7500}}

# run.sh keeps only lower-case names
test settle-command-line-drift-name-bad {a -name that run.sh would not keep fails} -body {
    list [catch {exec tclsh [file join tools settle.tcl] drift none.dat -from 35e-9 -to 135e-9 -name D_ifcm} message] \
        [lindex $::errorCode 2] $message
} -result {1 1 {settle: -name must be lower-case letters, digits and underscores, starting with a letter, not 'D_ifcm'}}

test settle-command-line-drift-fails {the drift command exits with 1 and the reader's message and no figure} -body {
    list [catch {exec tclsh [file join tools settle.tcl] drift none.dat -from 35e-9 -to 135e-9} message] \
        [lindex $::errorCode 2] $message
} -result {1 1 {settle: none.dat: no such file}}

test settle-command-line-drift-no-file {the drift command without a file fails} -body {
    list [catch {exec tclsh [file join tools settle.tcl] drift} message] [lindex $::errorCode 2] $message
} -result {1 1 {settle: drift needs a file: drift FILE -from T0 -to T1 ?-parts N? ?-name NAME?}}

cleanupTests
