# ---------------------------------------------------------------------------
# biasop_hand.test: the biasop bench's IREF headroom against its raw .op
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [pwd] tools corners.tcl]
source [file join [pwd] tools screen.tcl]

namespace eval ::biasoptest {
    variable bench   [file join benches biasop.sp]
    variable cell    [file join cells rp_biasgen.spice]
    variable corners [file join signoff rajprim.corners-ci.toml]
    variable corner  tt
    variable out     [file join build tests biasop]
    variable number  {[+-]?[0-9]+(?:\.[0-9]*)?(?:[eE][+-]?[0-9]+)?}
    # {figure hand} once run
    variable result  {}
}

proc ::biasoptest::read {file} {
    set in [open $file r]
    try {
        return [::read $in]
    } finally {
        close $in
    }
}

proc ::biasoptest::write {file text} {
    set out [open $file w]
    try {
        puts -nonewline $out $text
    } finally {
        close $out
    }
}

# ---------------------------------------------------------------------------
# Corner and deck
# ---------------------------------------------------------------------------

# rp::spec::corners checks the corner keys but drops the fixture's params,
# so the one-line params table of the named corner is read here.
proc ::biasoptest::params {file name} {
    variable number
    set blocks {}
    set table ""
    foreach line [split [read $file] \n] {
        set line [string trim $line]
        if {[regexp {^\[\[\s*corner\s*\]\]} $line]} {
            set table corner
            lappend blocks [dict create name "" params {}]
        } elseif {[string index $line 0] eq "\["} {
            set table ""
        } elseif {$table eq "corner"} {
            set block [lindex $blocks end]
            if {[regexp {^name\s*=\s*"([^"]*)"} $line -> value]} {
                dict set block name $value
            } elseif {[regexp {^params\s*=\s*\{(.*)\}\s*$} $line -> value]} {
                dict lappend block params $value
            }
            lset blocks end $block
        }
    }

    set found {}
    foreach block $blocks {
        if {[dict get $block name] eq $name} {
            lappend found {*}[dict get $block params]
        }
    }
    if {[llength $found] != 1} {
        error "$file: [llength $found] params tables for corner $name"
    }
    set params [dict create]
    foreach entry [split [lindex $found 0] ,] {
        if {![regexp "^\\s*(\[A-Za-z_\]\[A-Za-z0-9_\]*)\\s*=\\s*($number)\\s*\$" $entry -> key value]} {
            error "$file: corner $name: garbled parameter '[string trim $entry]'"
        }
        dict set params $key $value
    }
    return $params
}

# The bench after the corner's models, temperature and parameters.  Its
# op line is followed by an ascii write of the plot, before any let adds
# vectors to it.
proc ::biasoptest::deck {bench corner params cell} {
    set lines [split $bench \n]
    set ops [lsearch -all -regexp $lines {^\s*op\s*$}]
    if {[llength $ops] != 1} {
        error "the biasop bench has [llength $ops] op lines, not one"
    }
    set at [lindex $ops 0]
    set lines [linsert $lines [expr {$at + 1}] "set filetype=ascii" "write biasop.raw"]

    set text "* biasop hand check at [dict get $corner name]\n"
    append text [join [rp::screen::models $corner] \n]\n
    append text ".temp [dict get $corner temp]\n"
    append text ".param vdd=[dict get $corner vdd]\n"
    dict for {key value} $params {
        append text ".param $key=$value\n"
    }
    append text ".include [file normalize $cell]\n\n"
    append text [join $lines \n]
    return $text
}

# Output of ngspice -b on the deck in DIR.  Warnings go to their own file,
# because written into the same pipe they can split a printed line.
proc ::biasoptest::simulate {dir text} {
    file delete -force $dir
    file mkdir $dir
    file copy [file join benches .spiceinit] $dir
    write [file join $dir biasop.sp] $text
    set dir [file normalize $dir]
    set failed [catch {exec env SPICE_USERINIT_DIR=$dir sh -c {cd "$1" && exec ngspice -b biasop.sp 2> ngspice.err} \
        sh $dir} log]
    write [file join $dir ngspice.log] $log
    set all "$log\n[read [file join $dir ngspice.err]]"
    set errors [regexp -all -inline -line {^.*\m(?:[Ee]rror|ERROR|aborted)\M.*$} $all]
    if {$failed || [llength $errors]} {
        if {![llength $errors]} {
            set errors [lrange [regexp -all -inline -line {^.*\S.*$} $all] end-3 end]
        }
        error "ngspice on the biasop deck in $dir failed: [join [lrange $errors 0 3] {; }]"
    }
    return $log
}

# ---------------------------------------------------------------------------
# Readers
# ---------------------------------------------------------------------------

proc ::biasoptest::figure {log name} {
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

# Values of the named vectors at the single point of an ascii raw file
proc ::biasoptest::raw {file names} {
    variable number
    if {![file isfile $file]} {
        error "$file: no such raw file"
    }
    set lines [split [read $file] \n]
    if {![llength [lsearch -all -regexp $lines {\S}]]} {
        error "$file: the raw file is empty"
    }

    # header
    set header [dict create]
    set at 0
    foreach line $lines {
        incr at
        if {$line in {Variables: Values:}} {
            break
        }
        if {[regexp {^([^:]+):\s*(.*?)\s*$} $line -> key value]} {
            dict set header $key $value
        }
    }
    foreach key {Flags {No. Variables} {No. Points}} {
        if {![dict exists $header $key]} {
            error "$file: no '$key' line before the Variables section"
        }
    }
    if {[dict get $header Flags] ne "real"} {
        error "$file: flags '[dict get $header Flags]', not an ascii real plot"
    }
    set count [dict get $header {No. Variables}]
    if {![string is digit -strict $count] || $count == 0} {
        error "$file: '$count' variables"
    }
    if {[dict get $header {No. Points}] ne "1"} {
        error "$file: [dict get $header {No. Points}] points, not the one of an operating point"
    }
    if {[lindex $lines [expr {$at - 1}]] ne "Variables:"} {
        error "$file: no Variables section"
    }

    # Variables section
    set vectors {}
    for {set index 0} {$index < $count} {incr index} {
        set line [lindex $lines $at]
        incr at
        if {![regexp {^\s*([0-9]+)\s+(\S+)\s+\S+} $line -> position name] || $position != $index} {
            error "$file:$at: garbled variable line '$line'"
        }
        lappend vectors $name
    }
    if {[lindex $lines $at] ne "Values:"} {
        error "$file:[expr {$at + 1}]: no Values section after $count variables"
    }
    incr at

    # Values section, point 0
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        set line [lindex $lines $at]
        incr at
        set pattern [expr {$index == 0 ? "^\\s*0\\s+($number)\\s*\$" : "^\\s+($number)\\s*\$"}]
        if {![regexp $pattern $line -> value]} {
            error "$file:$at: garbled value line '$line'"
        }
        lappend values $value
    }

    set out {}
    foreach name $names {
        set index [lsearch -exact $vectors $name]
        if {$index < 0} {
            error "$file: no vector $name"
        }
        lappend out [lindex $values $index]
    }
    return $out
}

# ---------------------------------------------------------------------------
# Run at the corner
# ---------------------------------------------------------------------------

# {figure hand} in mV, the bench run once per file
proc ::biasoptest::headroom {} {
    variable result
    variable bench
    variable cell
    variable corners
    variable corner
    variable out
    if {![llength $result]} {
        set found {}
        foreach entry [rp::spec::corners $corners] {
            if {[dict get $entry name] eq $corner} {
                set found $entry
            }
        }
        if {![llength $found]} {
            error "$corners: no corner $corner"
        }
        set dir [file join $out $corner]
        set text [deck [read $bench] $found [params $corners $corner] $cell]
        set figure [figure [simulate $dir $text] iref_headroom_mv]
        lassign [raw [file join $dir biasop.raw] {v(vdda) v(iref_dut)}] vdda iref
        set hand [expr {1e3 * ($vdda - $iref)}]
        puts [format "biasop at %s (%s C, %s V): iref_headroom_mv %s printed, %.6f from the raw .op" \
            $corner [dict get $found temp] [dict get $found vdd] $figure $hand]
        set result [list $figure $hand]
    }
    return $result
}

# ---------------------------------------------------------------------------
# Readers on bad input
# ---------------------------------------------------------------------------

# A raw file of two vectors, with its two values as given
proc ::biasoptest::sample {first second} {
    return [join [list "Title: * sample" "Plotname: Operating Point" "Flags: real" \
        "No. Variables: 2" "No. Points: 1" "Variables:" \
        "\t0\tv(vdda)\tvoltage" "\t1\tv(iref_dut)\tvoltage" "Values:" \
        " 0\t$first" "\t$second" ""] \n]
}

proc ::biasoptest::fixture {name text} {
    variable out
    set dir [file join $out cases]
    file mkdir $dir
    set file [file join $dir $name]
    write $file $text
    return $file
}

test biasop-raw-sample {a well-formed raw file gives its vectors' values} -body {
    ::biasoptest::raw [::biasoptest::fixture good.raw \
        [::biasoptest::sample 1.2e+00 9.884e-01]] {v(iref_dut) v(vdda)}
} -result {9.884e-01 1.2e+00}

test biasop-raw-missing {a raw file that is not there fails} -body {
    set file [file join $::biasoptest::out cases none.raw]
    file delete $file
    ::biasoptest::raw $file {v(vdda)}
} -returnCodes error -result {build/tests/biasop/cases/none.raw: no such raw file}

test biasop-raw-empty {an empty raw file fails} -body {
    ::biasoptest::raw [::biasoptest::fixture empty.raw ""] {v(vdda)}
} -returnCodes error -result {build/tests/biasop/cases/empty.raw: the raw file is empty}

test biasop-raw-garbled {a garbled value line fails and is named} -body {
    ::biasoptest::raw [::biasoptest::fixture garbled.raw \
        [::biasoptest::sample 1.2e+00 9.88.4e-01]] {v(vdda) v(iref_dut)}
} -returnCodes error -result "build/tests/biasop/cases/garbled.raw:11: garbled value line '\t9.88.4e-01'"

test biasop-raw-no-vector {a raw file without the vector asked for fails} -body {
    ::biasoptest::raw [::biasoptest::fixture other.raw \
        [string map {v(iref_dut) v(iref)} [::biasoptest::sample 1.2e+00 9.884e-01]]] {v(vdda) v(iref_dut)}
} -returnCodes error -result {build/tests/biasop/cases/other.raw: no vector v(iref_dut)}

test biasop-figure-twice {a figure printed twice fails} -body {
    ::biasoptest::figure "iref_headroom_mv = 2.1e+02\niref_headroom_mv = 2.2e+02\n" iref_headroom_mv
} -returnCodes error -result {ngspice printed iref_headroom_mv 2 times}

test biasop-figure-garbled {a garbled figure is not read} -body {
    ::biasoptest::figure "iref_headroom_mv = 2.115.7e+02\n" iref_headroom_mv
} -returnCodes error -result {ngspice printed iref_headroom_mv 0 times}

test biasop-deck-op {a bench without its op line fails} -body {
    ::biasoptest::deck ".control\nprint v(vdda)\n.endc\n" {} {} $::biasoptest::cell
} -returnCodes error -result {the biasop bench has 0 op lines, not one}

test biasop-params-missing {a file without the corner's params table fails} -body {
    ::biasoptest::params [file join signoff rajprim.limits.toml] tt
} -returnCodes error -result {signoff/rajprim.limits.toml: 0 params tables for corner tt}

# ---------------------------------------------------------------------------
# Headroom against the raw .op
# ---------------------------------------------------------------------------

# About 200 mV at tt, so 0.01 mV catches a swapped sign, a factor of 2 or
# the wrong node
test biasop-hand-headroom {iref_headroom_mv at tt equals 1e3 (V(VDDA) - V(IREF)) from the raw .op within 0.01 mV} -body {
    lassign [::biasoptest::headroom] figure hand
    expr {abs($figure - $hand) <= 0.01 ? "ok" : "$figure printed against $hand from the raw .op"}
} -result ok

test biasop-hand-positive {iref_headroom_mv at tt and its hand value are both positive} -body {
    lassign [::biasoptest::headroom] figure hand
    list [expr {$figure > 0}] [expr {$hand > 0}]
} -result {1 1}

cleanupTests
