# ---------------------------------------------------------------------------
# check_layout.test: guard ring and shield check on small assemblies
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
package require rajprim
source [file join [pwd] tools check_layout.tcl]

namespace eval ::checktest {
    variable out build/tests/check_layout

    # A ring round a 20 um box with a met2 gap for VN and a met3 gap, and
    # VN entering through the met2 gap, open at both ends
    variable floorplan {
        part core -inner {0 0 20 20} -crossings {{VN m2 bottom 10 1.78} {OUT m3 right 12 1}}
        route VN -origin {10 -6} -path {0 0 0 10 4 10} -ends {m2 m2}
    }

    # drawing calls; the VN label sits on the route's met2 at the cell edge
    variable ring  {rp::ring $cell core}
    variable route {rp::routeAt $cell VN}
    variable label {rp::port VN m2 9750 -6000 10250 -5500}
    variable vss   {rp::port VSS m1 -1700 -1700 0 0}

    # cases' scratch
    variable result; variable dir
}

proc ::checktest::write {file text} {
    file mkdir [file dirname $file]
    set out [open $file w]
    puts -nonewline $out $text
    close $out
}

# Draws CELL from the floorplan DRAWN with the drawing calls BODY and
# writes it under build/tests/check_layout/CELL, with a script that
# declares DECLARED and then stops.  The cells are dropped from memory
# afterwards, so the check reads the files.
proc ::checktest::build {cell body {drawn ""} {declared ""}} {
    variable out
    variable floorplan
    if {$drawn eq ""} {
        set drawn $floorplan
    }
    if {$declared eq ""} {
        set declared $drawn
    }
    set dir [file join $out $cell]
    file delete -force $dir
    write [file join $dir layout $cell.tcl] [join [list \
        "package require rajprim" \
        "rp::floorplan $cell {$declared}" \
        "error {the drawing calls of $cell ran in the check}" ""] \n]
    set before [cellname list allcells]
    try {
        rp::floorplan $cell $drawn
        rp::assemble $cell $body
        rp::write $cell $dir
    } finally {
        load
        checklayout::forget $before
    }
    return $dir
}

proc ::checktest::check {cell} {
    variable out
    set dir [file join $out $cell]
    checklayout::checkCell $cell [file join $dir layout $cell.tcl] [file join $dir mag $cell.mag]
}

proc ::checktest::faults {cell} {
    dict get [check $cell] faults
}

# The message of a check that stops with an error
proc ::checktest::refused {cell} {
    if {![catch {check $cell} message]} {
        error "the check of $cell ran to its end"
    }
    return $message
}

proc ::checktest::standard {} {
    variable ring
    variable route
    variable label
    return [join [list $ring $route $label] \n]
}

# ---------------------------------------------------------------------------
# A correct layout
# ---------------------------------------------------------------------------

test check-layout-pass {a correct layout passes, and its drawing calls are not run} -body {
    ::checktest::build tcl_pass [::checktest::standard]
    set ::checktest::result [::checktest::check tcl_pass]
    list [dict get $::checktest::result faults] {*}[dict get $::checktest::result checked]
} -result {{} {part core: ring of 1.7 um round (0, 0) to (20, 20) um, gaps VN m2 bottom 10 1.78, OUT m3 right 12 1} {route VN segment 1: m2 from (10, -6) to (10, 4) um} {route VN segment 2: m2 from (10, 4) to (14, 4) um} {route VN: the net of its label on metal2 holds 2 of 2 segments}}

test check-layout-run-pass {a run over a correct cell ends passed with status 0} -body {
    checklayout::run tcl_pass build/tests/check_layout/tcl_pass/layout \
        build/tests/check_layout/tcl_pass/mag
} -output "*check-layout: passed, 1 cell, 1 part, 2 segments\n" -match glob -result 0

# ---------------------------------------------------------------------------
# VN label and route
# ---------------------------------------------------------------------------

test check-layout-label-deleted {without the VN label the route is not found} -body {
    ::checktest::build tcl_nolabel "$::checktest::ring\n$::checktest::route\n$::checktest::vss"
    set ::checktest::result [::checktest::check tcl_nolabel]
    list [dict get $::checktest::result faults] [lindex [dict get $::checktest::result checked] end]
} -result {{{VN route not found}} {route VN: no label VN in tcl_nolabel}}

test check-layout-label-layer {a VN label on the VSS plane above is not the route} -body {
    ::checktest::build tcl_m3label "$::checktest::ring\n$::checktest::route
        rp::port VN m3 9750 -6000 10250 -5500"
    set ::checktest::result [::checktest::check tcl_m3label]
    list [dict get $::checktest::result faults] [lindex [dict get $::checktest::result checked] end]
} -result {{{VN route not found}} {route VN: the net of its label on metal3 holds 0 of 2 segments}}

test check-layout-label-no-paint {a VN label where its layer has no paint} -body {
    ::checktest::build tcl_bare "$::checktest::ring\n$::checktest::route
        rp::netlabel VN m2 4000 -6000 4500 -5500\n$::checktest::vss"
    ::checktest::faults tcl_bare
} -result {{VN route not found}}

test check-layout-route-cut {a label whose net holds one of the two segments} -body {
    ::checktest::build tcl_cut "$::checktest::ring\n$::checktest::route
        load \${cell}_route_VN -silent
        rp::erase m2 2000 9750 2500 10250
        load \$cell -silent
        $::checktest::label"
    set ::checktest::result [::checktest::check tcl_cut]
    list [dict get $::checktest::result faults] [lindex [dict get $::checktest::result checked] end]
} -result {{{VN route not found}} {route VN: the net of its label on metal2 holds 1 of 2 segments}}

test check-layout-shield-cut {a stretch cut from one side shield} -body {
    ::checktest::build tcl_shield "$::checktest::ring\n$::checktest::route
        load \${cell}_route_VN -silent
        rp::erase m2 390 2000 890 3000
        load \$cell -silent
        $::checktest::label"
    ::checktest::faults tcl_shield
} -result {{VN shield missing: m2 10.64 -3.5}}

# ---------------------------------------------------------------------------
# Parts and rings
# ---------------------------------------------------------------------------

test check-layout-no-part {a floorplan without a part fails} -body {
    set plan {route VN -origin {10 -6} -path {0 0 0 10 4 10} -ends {m2 m2}}
    ::checktest::build tcl_nopart "$::checktest::route\n$::checktest::label" $plan
    ::checktest::refused tcl_nopart
} -result {the floorplan of tcl_nopart in build/tests/check_layout/tcl_nopart/layout/tcl_nopart.tcl declares no part to guard}

test check-layout-empty-list {a run over no cell fails} -body {
    checklayout::run {} layout build/mag
} -output "check-layout: no cell to check\ncheck-layout: failed\n" -result 1

test check-layout-ring-missing {a ring whose drawing call is gone} -body {
    ::checktest::build tcl_noring "$::checktest::route\n$::checktest::label"
    set ::checktest::result [::checktest::faults tcl_noring]
    list [lindex $::checktest::result 0] \
        [llength [lsearch -all -glob $::checktest::result {guard ring gap: core m[2-5] *}]]
} -result {{guard ring missing: core} 18}

test check-layout-ring-li-cut {a ring with 1 um cut from its li only} -body {
    ::checktest::build tcl_licut "$::checktest::ring
        load \${cell}_ring_core -silent
        rp::erase li 20700 5000 21700 6000
        load \$cell -silent
        $::checktest::route\n$::checktest::label"
    ::checktest::faults tcl_licut
} -result {{guard ring missing: core}}

test check-layout-gap-undeclared {a met4 gap that the floorplan does not declare} -body {
    set drawn [string map [list {{OUT m3 right 12 1}} {{OUT m3 right 12 1} {X m4 top 10 1}}] \
        $::checktest::floorplan]
    ::checktest::build tcl_extra [::checktest::standard] $drawn $::checktest::floorplan
    ::checktest::faults tcl_extra
} -result {{guard ring gap: core m4 10 20.85}}

# Two met3 gaps on one side, of which either one is drawn wider
foreach {name wide narrow at} {last 14 6 14 first 6 14 6} {
    test check-layout-gap-wide-$name "the $name of two met3 gaps drawn 1.6 um wide, declared 1 um" -body {
        set declared [string map [list {{OUT m3 right 12 1}} {{A m3 right 6 1} {B m3 right 14 1}}] \
            $::checktest::floorplan]
        set drawn [string map [list "m3 right $wide 1" "m3 right $wide 1.6"] $declared]
        ::checktest::build tcl_wide_$name [::checktest::standard] $drawn $declared
        ::checktest::faults tcl_wide_$name
    } -result [list "guard ring gap: core m3 20.85 $at"]
}

# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

test check-layout-mag-missing {a cell without its .mag file} -setup {
    ::checktest::write build/tests/check_layout/tcl_nomag/layout/tcl_nomag.tcl \
        "rp::floorplan tcl_nomag {$::checktest::floorplan}\n"
    file delete -force build/tests/check_layout/tcl_nomag/mag
} -body {
    ::checktest::refused tcl_nomag
} -result {no layout build/tests/check_layout/tcl_nomag/mag/tcl_nomag.mag}

test check-layout-child-missing {a cell whose ring's .mag file is gone} -body {
    ::checktest::build tcl_nochild [::checktest::standard]
    file delete build/tests/check_layout/tcl_nochild/mag/tcl_nochild_ring_core.mag
    ::checktest::refused tcl_nochild
} -result {no layout build/tests/check_layout/tcl_nochild/mag/tcl_nochild_ring_core.mag, which tcl_nochild places}

test check-layout-mag-cut {a .mag file cut short} -body {
    set ::checktest::dir [::checktest::build tcl_magcut [::checktest::standard]]
    set mag [file join $::checktest::dir mag tcl_magcut.mag]
    set in [open $mag]
    set text [read $in]
    close $in
    ::checktest::write $mag [string range $text 0 [string first "<< labels >>" $text]-1]
    ::checktest::refused tcl_magcut
} -result {build/tests/check_layout/tcl_magcut/mag/tcl_magcut.mag is cut short: its last line is not '<< end >>'}

test check-layout-script-missing {a cell without its layout script} -body {
    file delete -force build/tests/check_layout/tcl_noscript
    ::checktest::refused tcl_noscript
} -result {no layout script build/tests/check_layout/tcl_noscript/layout/tcl_noscript.tcl}

test check-layout-floorplan-none {a script without a floorplan} -setup {
    ::checktest::write build/tests/check_layout/tcl_noplan/layout/tcl_noplan.tcl \
        "package require rajprim\nrp::floorplan other {$::checktest::floorplan}\n"
} -body {
    ::checktest::refused tcl_noplan
} -result {build/tests/check_layout/tcl_noplan/layout/tcl_noplan.tcl declares no floorplan of tcl_noplan}

test check-layout-floorplan-garbled {a floorplan with a garbled inner box} -setup {
    ::checktest::write build/tests/check_layout/tcl_garbled/layout/tcl_garbled.tcl \
        "package require rajprim\nrp::floorplan tcl_garbled {part core -inner {0 0 20}}\n"
} -body {
    ::checktest::refused tcl_garbled
} -result {build/tests/check_layout/tcl_garbled/layout/tcl_garbled.tcl:2: rp::floorplan: part core: -inner '0 0 20' is not {x0 y0 x1 y1}}

test check-layout-floorplan-open {a floorplan whose braces do not close} -setup {
    ::checktest::write build/tests/check_layout/tcl_open/layout/tcl_open.tcl \
        "package require rajprim\n# comment \{\nrp::floorplan tcl_open \{\n    part core -inner {0 0 20 20}\n"
} -body {
    ::checktest::refused tcl_open
} -result {build/tests/check_layout/tcl_open/layout/tcl_open.tcl:3: the command starting here is not complete}

test check-layout-run-error {a run with a cell that cannot be checked fails} -body {
    checklayout::run {tcl_pass tcl_noscript} build/tests/check_layout/tcl_pass/layout \
        build/tests/check_layout/tcl_pass/mag
} -output "*check-layout: tcl_noscript: no layout script build/tests/check_layout/tcl_pass/layout/tcl_noscript.tcl\ncheck-layout: failed, 0 faults, 1 cell not checked\n" \
    -match glob -result 1

cleanupTests
