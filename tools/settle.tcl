# ---------------------------------------------------------------------------
# settle.tcl: settled step and drift of a waveform written by wrdata
# ---------------------------------------------------------------------------
#
# The settled value is the last sample of the run.  The waveform has
# settled at the first time after which it stays within a band (a tenth
# by default) of the step, settled minus before, about that value, or
# within -tol volts of it when -tol is given.  That time must lie at least
# one window before the run's end, or the reading fails.
#
# With -tol a waveform may end where it started, as a node can after an
# enable edge, and it is then read with a step of 0.  A step no larger than
# -tol has no direction worth the name, so its dip is taken in the
# direction of the greatest excursion instead of the step's.

namespace eval rp::settle {
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# Samples of a wrdata file holding one vector: a flat list t v t v ...
proc rp::settle::samples {file} {
    variable number
    if {![file isfile $file]} {
        error "$file: no such file"
    }
    set in [open $file r]
    try {
        set text [read $in]
    } finally {
        close $in
    }
    set samples {}
    set lineNo 0
    set last {}
    foreach line [split $text \n] {
        incr lineNo
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp "^\\s*($number)\\s+($number)\\s*\$" $line -> time value]} {
            error "$file:$lineNo: not a time and a value: '[string trim $line]'"
        }
        if {$last ne "" && $time < $last} {
            error "$file:$lineNo: time $time comes before $last"
        }
        set last $time
        lappend samples [expr {double($time)}] [expr {double($value)}]
    }
    if {![llength $samples]} {
        error "$file: no samples"
    }
    return $samples
}

# Figures of a step at -at, in seconds and volts:
#   before    value at the last sample at or before the step
#   settled   value at the end of the run
#   step      abs(settled - before)
#   settle    settling time after the step
#   dip       greatest excursion from before in the step's direction
#   ring      greatest excursion past the settled value against the
#             step's direction, after the dip
proc rp::settle::step {file args} {
    set options [dict create -at {} -window {} -band 0.1 -tol {}]
    if {[llength $args] % 2} {
        error "option [lindex $args end] has no value"
    }
    set given {}
    foreach {option value} $args {
        if {![dict exists $options $option]} {
            error "unknown option $option: must be -at, -window, -band or -tol"
        }
        if {$option eq "-tol"} {
            if {![string is double -strict $value] || !($value > 0 && $value < Inf)} {
                error "-tol must be a finite number above 0 (volts), not '$value'"
            }
        } elseif {![string is double -strict $value] || $value < 0} {
            error "$option must be a number of at least 0, not '$value'"
        }
        dict set options $option $value
        lappend given $option
    }
    foreach option {-at -window} {
        if {[dict get $options $option] eq ""} {
            error "$option is required"
        }
    }
    if {"-band" in $given && "-tol" in $given} {
        error "-band and -tol cannot both be given: -band is a fraction of the step, -tol a band in volts"
    }
    set at     [dict get $options -at]
    set window [dict get $options -window]
    set band   [dict get $options -band]
    set tol    [dict get $options -tol]

    set samples [samples $file]
    set count [expr {[llength $samples] / 2}]
    set end [lindex $samples end-1]
    set settled [lindex $samples end]

    # value before the step
    set first -1
    for {set i 0} {$i < $count} {incr i} {
        if {[lindex $samples [expr {2 * $i}]] > $at} {
            break
        }
        set first $i
    }
    if {$first < 0} {
        error "$file: no sample at or before the step at $at s"
    }
    set before [lindex $samples [expr {2 * $first + 1}]]
    set change [expr {$settled - $before}]
    if {$change == 0 && $tol eq ""} {
        error "$file: the waveform ends where it started, so there is no step to settle"
    }
    if {$tol eq "" || abs($change) > $tol} {
        set direction [expr {$change > 0 ? 1.0 : -1.0}]
    } else {
        set high 0.0
        set low 0.0
        for {set i $first} {$i < $count} {incr i} {
            set value [lindex $samples [expr {2 * $i + 1}]]
            set high [expr {max($high, $value - $before)}]
            set low  [expr {max($low, $before - $value)}]
        }
        set direction [expr {$low > $high ? -1.0 : 1.0}]
    }
    set limit [expr {$tol ne "" ? $tol : $band * abs($change)}]

    # last sample outside the band
    set outside -1
    for {set i $first} {$i < $count} {incr i} {
        set value [lindex $samples [expr {2 * $i + 1}]]
        if {abs($value - $settled) > $limit} {
            set outside $i
        }
    }

    # where it enters the band for good, between that sample and the next
    if {$outside < 0 && $tol ne ""} {
        set entry $at
    } else {
        set outside [expr {max($outside, $first)}]
        lassign [lrange $samples [expr {2 * $outside}] [expr {2 * $outside + 3}]] \
            time0 value0 time1 value1
        set edge [expr {$settled + ($value0 > $settled ? $limit : -$limit)}]
        set entry [expr {$value1 == $value0 ? $time1
            : $time0 + ($edge - $value0) / ($value1 - $value0) * ($time1 - $time0)}]
    }
    if {$end - $entry < $window} {
        if {$tol ne ""} {
            set within [format "%g V of its final value" $tol]
        } else {
            set within [format "%g of the step (%.4g V) of its final value" $band $change]
        }
        error [format "%s: does not settle inside the run: it stays within %s\
            only from %.4g s, less than the window of %.4g s before the run's\
            end at %.4g s" $file $within $entry $window $end]
    }

    # dip, then the ring after it
    set dip 0.0
    set deepest $first
    for {set i $first} {$i < $count} {incr i} {
        set excursion [expr {$direction * ([lindex $samples [expr {2 * $i + 1}]] - $before)}]
        if {$excursion > $dip} {
            set dip $excursion
            set deepest $i
        }
    }
    set ring 0.0
    for {set i $deepest} {$i < $count} {incr i} {
        set excursion [expr {$direction * ($settled - [lindex $samples [expr {2 * $i + 1}]])}]
        if {$excursion > $ring} {
            set ring $excursion
        }
    }

    return [dict create before $before settled $settled step [expr {abs($change)}] \
        settle [expr {$entry - $at}] dip $dip ring $ring]
}

# ---------------------------------------------------------------------------
# Drift over a window
# ---------------------------------------------------------------------------

# Time-weighted mean of the waveform over [from, to], with the values at
# both ends interpolated.  A plain mean of the samples would weight the
# crowded time steps around each LO edge above the flat parts between them.
proc rp::settle::mean {samples from to} {
    set area 0.0
    foreach {time0 value0} [lrange $samples 0 end-2] {time1 value1} [lrange $samples 2 end] {
        if {$time1 <= $from || $time1 == $time0} {
            continue
        }
        if {$time0 >= $to} {
            break
        }
        set start [expr {max($time0, $from)}]
        set stop  [expr {min($time1, $to)}]
        set slope [expr {($value1 - $value0) / ($time1 - $time0)}]
        set area [expr {$area + 0.5 * ($stop - $start)
            * (2 * $value0 + $slope * ($start - $time0 + $stop - $time0))}]
    }
    return [expr {$area / ($to - $from)}]
}

# Figures of the window [-from, -to] cut into -parts equal parts, in volts:
#   first   time-weighted mean over the first part
#   last    time-weighted mean over the last part
#   drift   last - first
proc rp::settle::drift {file args} {
    set options [dict create -parts 10]
    if {[llength $args] % 2} {
        error "option [lindex $args end] has no value"
    }
    foreach {option value} $args {
        if {$option ni {-from -to -parts}} {
            error "unknown option $option: must be -from, -to or -parts"
        }
        dict set options $option $value
    }
    foreach option {-from -to} {
        if {![dict exists $options $option]} {
            error "$option is required"
        }
        set value [dict get $options $option]
        if {![string is double -strict $value] || !($value > -Inf && $value < Inf)} {
            error "$option must be a finite number (seconds), not '$value'"
        }
    }
    set from  [expr {double([dict get $options -from])}]
    set to    [expr {double([dict get $options -to])}]
    set parts [dict get $options -parts]
    if {!($to > $from)} {
        error "-to ([dict get $options -to] s) must be greater than -from ([dict get $options -from] s)"
    }
    if {![regexp {^[1-9][0-9]*$} $parts] || $parts < 2} {
        error "-parts must be an integer of at least 2, not '$parts'"
    }

    set samples [samples $file]
    set start [lindex $samples 0]
    set end   [lindex $samples end-1]
    if {$start > $from} {
        error [format "%s: the waveform starts at %.6g s, after -from %.6g s" $file $start $from]
    }
    if {$end < $to} {
        error [format "%s: the waveform ends at %.6g s, before -to %.6g s" $file $end $to]
    }

    set part  [expr {($to - $from) / $parts}]
    set first [mean $samples $from [expr {$from + $part}]]
    set last  [mean $samples [expr {$to - $part}] $to]
    return [dict create first $first last $last drift [expr {$last - $first}]]
}

# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

# Lines printed for the arguments of the command
proc rp::settle::command {arguments} {
    if {[lindex $arguments 0] ne "drift"} {
        set figures [step {*}$arguments]
        set lines {}
        foreach {name key scale} {dip_mv dip 1e3 ring_mv ring 1e3 step_mv step 1e3 settle_us settle 1e6} {
            lappend lines [format "%s = %.4f" $name [expr {$scale * [dict get $figures $key]}]]
        }
        return [join $lines \n]
    }

    set options [lassign $arguments -> file]
    if {$file eq ""} {
        error "drift needs a file: drift FILE -from T0 -to T1 ?-parts N? ?-name NAME?"
    }

    # run.sh keeps only lines of the form name = value with a lower-case name
    set name drift_mv
    if {[llength $options] % 2 == 0 && [dict exists $options -name]} {
        set name [dict get $options -name]
        dict unset options -name
        if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
            error "-name must be lower-case letters, digits and underscores, starting with a letter, not '$name'"
        }
    }
    set figures [drift $file {*}$options]
    return [format "%s = %.4f" $name [expr {1e3 * [dict get $figures drift]}]]
}

# tclsh tools/settle.tcl FILE -at T -window W ?-band B | -tol V? prints the
# step's figures in mV and us, and tclsh tools/settle.tcl drift FILE
# -from T0 -to T1 ?-parts N? ?-name NAME? the drift in mV
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {rp::settle::command $::argv} lines]} {
        puts stderr "settle: $lines"
        exit 1
    }
    puts $lines
}
