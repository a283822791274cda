# ---------------------------------------------------------------------------
# sizes.test: every size script is a signed-off cell
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

namespace eval ::sizetest {
    variable config signoff/rajprim.toml
    # cases' scratch
    variable found
}

# [[cell]] tables of a signoff configuration: dict name -> {key value}.
# Only one-line string keys are read; any other line inside a cell table
# is an error, so that a garbled entry is never passed over.
proc ::sizetest::cells {file} {
    if {![file isfile $file]} {
        error "$file: no such file"
    }
    set in [open $file]
    set lines [split [read $in] \n]
    close $in
    set cells [dict create]
    set inCell 0
    set lineNo 0
    foreach line [concat $lines {{[end]}}] {
        incr lineNo
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[string index $line 0] eq "\["} {
            if {$inCell} {
                if {![dict exists $entry name]} {
                    error "$file: a \[\[cell\]\] table has no name"
                }
                set name [dict get $entry name]
                if {[dict exists $cells $name]} {
                    error "$file: cell $name is listed twice"
                }
                dict set cells $name $entry
            }
            set inCell [expr {$line eq "\[\[cell\]\]"}]
            set entry [dict create]
            continue
        }
        if {!$inCell} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*"([^"]*)"$} $line -> key value]} {
            error "$file:$lineNo: cannot read '$line' in a \[\[cell\]\] table"
        }
        dict set entry $key $value
    }
    return $cells
}

# Faults between the size scripts, the configuration and the committed
# netlists, one line each
proc ::sizetest::faults {file scripts netlists} {
    set cells [cells $file]
    set faults {}
    set named {}
    foreach script $scripts {
        set name [file rootname [file tail $script]]
        lappend named $name
        if {![dict exists $cells $name]} {
            lappend faults "$name: no \[\[cell\]\] in $file"
            continue
        }
        foreach {key want} [list layout build/sizes/mag/$name.mag schematic cells/sizes/$name.spice] {
            set have [expr {[dict exists $cells $name $key] ? [dict get $cells $name $key] : ""}]
            if {$have ne $want} {
                lappend faults "$name: $key is '$have', not $want"
            }
        }
        if {"cells/sizes/$name.spice" ni $netlists} {
            lappend faults "$name: no committed netlist cells/sizes/$name.spice"
        }
    }
    dict for {name entry} $cells {
        if {[dict exists $entry layout] && [string match build/sizes/* [dict get $entry layout]]
                && $name ni $named} {
            lappend faults "$name: listed in $file without a script in layout/sizes"
        }
    }
    foreach netlist $netlists {
        if {[file rootname [file tail $netlist]] ni $named} {
            lappend faults "$netlist: no script in layout/sizes"
        }
    }
    return $faults
}

namespace eval ::sizetest {

test sizes-listed {every size script is a cell of the configuration with its netlist} -body {
    set found [faults $config [lsort [glob -nocomplain layout/sizes/*.tcl]] \
        [lsort [glob -nocomplain cells/sizes/*.spice]]]
    if {![llength [glob -nocomplain layout/sizes/*.tcl]]} {
        lappend found "no script in layout/sizes"
    }
    set found
} -result {}

test sizes-unlisted {a script without its cell, a cell without its script} -body {
    faults tests/cases/sizes.toml {layout/sizes/b.tcl layout/sizes/c.tcl} \
        {cells/sizes/a.spice cells/sizes/b.spice}
} -result {{c: no [[cell]] in tests/cases/sizes.toml} {a: listed in tests/cases/sizes.toml without a script in layout/sizes} {cells/sizes/a.spice: no script in layout/sizes}}

test sizes-paths {a cell whose layout or schematic lies elsewhere} -body {
    faults tests/cases/sizes.toml {layout/sizes/a.tcl layout/sizes/b.tcl layout/sizes/d.tcl} \
        {cells/sizes/a.spice cells/sizes/b.spice cells/sizes/d.spice}
} -result {{d: layout is 'build/mag/d.mag', not build/sizes/mag/d.mag} {d: schematic is '', not cells/sizes/d.spice}}

test sizes-no-netlist {a listed script whose netlist is not committed} -body {
    faults tests/cases/sizes.toml {layout/sizes/a.tcl layout/sizes/b.tcl} {cells/sizes/a.spice}
} -result {{b: no committed netlist cells/sizes/b.spice}}

test sizes-missing {a missing configuration fails} -body {
    cells tests/cases/no-such.toml
} -returnCodes error -result {tests/cases/no-such.toml: no such file}

test sizes-garbled {an unquoted value in a cell table fails} -body {
    cells tests/cases/sizes_garbled.toml
} -returnCodes error -result {tests/cases/sizes_garbled.toml:5: cannot read 'layout    = build/sizes/mag/a.mag' in a [[cell]] table}

test sizes-twice {a cell listed twice fails} -body {
    cells tests/cases/sizes_twice.toml
} -returnCodes error -result {tests/cases/sizes_twice.toml: cell a is listed twice}

}

cleanupTests
