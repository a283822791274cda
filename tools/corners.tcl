# ---------------------------------------------------------------------------
# corners.tcl: reads the specification's corner tables
# ---------------------------------------------------------------------------
#
# Reads only the [[corner]] tables of a limits file, a small subset of
# TOML: one key = value a line, strings, numbers and one-line inline
# tables or arrays.  Every other table is skipped unread.

namespace eval rp::spec {
    variable processes {tt ss ff}
    variable passives  {high low}
}

# List of dicts {name process vdd temp res cap}, in file order
proc rp::spec::corners {file} {
    if {![file isfile $file]} {
        error "$file: no such file"
    }
    set in [open $file r]
    try {
        set text [read $in]
    } finally {
        close $in
    }
    set corners {}
    set table ""
    set lineNo 0
    foreach line [split $text \n] {
        incr lineNo
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set header [Header $line]
        if {$header eq "" && [string index $line 0] eq "\[" && $table eq "corner"} {
            error "$file:$lineNo: garbled table header '$line'"
        }
        if {$header ne ""} {
            # table header closes the open corner
            if {$table eq "corner"} {
                lappend corners [Finish $file $entry]
            }
            set table $header
            if {$table eq "corner"} {
                set entry [dict create line $lineNo keys {}]
            }
            continue
        }
        if {$table ne "corner"} {
            continue
        }
        lassign [KeyValue $file $lineNo $line] key value
        if {[dict exists $entry keys $key]} {
            error "$file:$lineNo: key $key is given twice in this corner"
        }
        dict set entry keys $key [list $lineNo $value]
    }
    if {$table eq "corner"} {
        lappend corners [Finish $file $entry]
    }
    if {![llength $corners]} {
        error "$file: no \[\[corner\]\] table"
    }
    # names key the results: no repeats
    set seen {}
    foreach corner $corners {
        set name [dict get $corner name]
        if {$name in $seen} {
            error "$file: corner $name is given twice"
        }
        lappend seen $name
    }
    return $corners
}

# Table name of a header line, "" if none; plain tables bracketed
proc rp::spec::Header {line} {
    if {[regexp {^\[\[\s*([A-Za-z0-9_.-]+)\s*\]\]\s*(#.*)?$} $line -> table]} {
        return $table
    }
    if {[regexp {^\[\s*([A-Za-z0-9_.-]+)\s*\]\s*(#.*)?$} $line -> table]} {
        # a plain table is never a corner
        return "\[$table\]"
    }
    return ""
}

# {key value} of one line; value is the raw TOML text
proc rp::spec::KeyValue {file lineNo line} {
    if {![regexp {^([A-Za-z0-9_-]+)\s*=\s*(.*)$} $line -> key rest]} {
        error "$file:$lineNo: garbled line '$line' (want key = value)"
    }
    set value [Value $rest]
    if {$value eq ""} {
        error "$file:$lineNo: garbled value of $key: '$rest' is not a TOML value"
    }
    return [list $key $value]
}

# Raw value without its trailing comment, or "" when garbled
proc rp::spec::Value {rest} {
    set comment {\s*(?:#.*)?$}
    # basic string
    set string {"(?:[^"\\]|\\.)*"|'[^']*'}
    if {[regexp "^($string)$comment" $rest -> value]} {
        return $value
    }
    # number or boolean
    set number {[+-]?[0-9][0-9_]*(?:\.[0-9_]+)?(?:[eE][+-]?[0-9]+)?}
    if {[regexp "^($number|true|false)$comment" $rest -> value]} {
        return $value
    }
    # one-line inline table or array, brackets balanced
    set open [string index $rest 0]
    if {$open ni {\{ \[}} {
        return ""
    }
    set close [expr {$open eq "\{" ? "\}" : "\]"}]
    set depth 0
    set quoted 0
    set chars [split $rest ""]
    for {set i 0} {$i < [llength $chars]} {incr i} {
        set c [lindex $chars $i]
        if {$quoted} {
            if {$c eq "\\"} {
                incr i
            } elseif {$c eq "\""} {
                set quoted 0
            }
            continue
        }
        switch -- $c {
            "\"" { set quoted 1 }
            "\{" - "\[" { incr depth }
            "\}" - "\]" {
                incr depth -1
                if {$depth == 0} {
                    set tail [string range $rest [expr {$i + 1}] end]
                    if {$c ne $close || ![regexp "^$comment" $tail]} {
                        return ""
                    }
                    return [string range $rest 0 $i]
                }
                if {$depth < 0} {
                    return ""
                }
            }
        }
    }
    return ""
}

# Checks one corner's keys; returns its dict
proc rp::spec::Finish {file entry} {
    variable processes
    variable passives
    set at [dict get $entry line]
    set keys [dict get $entry keys]
    set label "corner at line $at"
    if {[dict exists $keys name]} {
        lassign [dict get $keys name] line raw
        set label "corner [String $file $line name $raw]"
    }
    foreach key {name process vdd temp} {
        if {![dict exists $keys $key]} {
            error "$file:$at: $label has no $key"
        }
    }
    set corner [dict create]
    foreach key {name process} {
        lassign [dict get $keys $key] line raw
        dict set corner $key [String $file $line $key $raw]
    }
    foreach key {vdd temp} {
        lassign [dict get $keys $key] line raw
        dict set corner $key [Number $file $line $key $raw]
    }
    if {[dict get $corner vdd] <= 0} {
        lassign [dict get $keys vdd] line
        error "$file:$line: vdd of $label must be positive"
    }
    set process [dict get $corner process]
    if {$process ni $processes} {
        lassign [dict get $keys process] line
        error "$file:$line: $label has unknown process '$process'\
            (known: [join $processes {, }])"
    }
    # passives come in pairs
    set hasRes [dict exists $keys res]
    set hasCap [dict exists $keys cap]
    if {$hasRes != $hasCap} {
        set given [expr {$hasRes ? "res" : "cap"}]
        set missing [expr {$hasRes ? "cap" : "res"}]
        error "$file:$at: $label gives $given without $missing"
    }
    foreach key {res cap} {
        dict set corner $key typ
        if {![dict exists $keys $key]} {
            continue
        }
        lassign [dict get $keys $key] line raw
        set value [String $file $line $key $raw]
        if {$value ni $passives} {
            error "$file:$line: $key of $label is '$value'\
                (known: [join $passives {, }])"
        }
        dict set corner $key $value
    }
    return $corner
}

proc rp::spec::String {file line key raw} {
    if {![regexp {^"([^"\\]*)"$|^'([^']*)'$} $raw -> basic literal]} {
        error "$file:$line: $key $raw is not a plain string"
    }
    set value $basic$literal
    if {$value eq ""} {
        error "$file:$line: $key is empty"
    }
    return $value
}

proc rp::spec::Number {file line key raw} {
    set value [string map {_ ""} $raw]
    # TOML has no leading zeros; Tcl would read them as octal
    if {$raw in {true false} || [regexp {^[+-]?0[0-9]} $value]
            || ![string is double -strict $value]} {
        error "$file:$line: $key $raw is not a number"
    }
    return $value
}
