# ---------------------------------------------------------------------------
# shield_route.test: shielded route options, shield check, nets
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
package require rajprim

namespace eval ::shieldtest {
    variable magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    variable out     build/tests/shield
    variable path    {0 0 20 0 20 10}
    # cases' scratch
    variable result; variable route; variable mag; variable spice; variable script
    variable cell; variable width; variable shield
}

# Runs a generator that must fail and returns its message.  A cell, a
# route record or a written file left behind is an error of its own.
proc ::shieldtest::refused {cell script} {
    if {![catch {uplevel 1 $script} message]} {
        error "the generator accepted it"
    }
    if {[lsearch -exact [cellname list allcells] $cell] >= 0} {
        error "cell $cell was left behind: $message"
    }
    if {![catch {rp::routes $cell}]} {
        error "a route record of $cell was left behind: $message"
    }
    foreach file [glob -nocomplain build/*/$cell.* build/tests/*/*/$cell.*] {
        error "file $file was left behind: $message"
    }
    return $message
}

proc ::shieldtest::holes {cell} {
    rp::geom::shieldHoles [rp::geom::boxes $cell] [rp::routes $cell]
}

# Names of the electrical nodes in Magic's extraction of a .mag file
proc ::shieldtest::nodes {mag} {
    variable magicrc
    set cell [file rootname [file tail $mag]]
    set dir [file join build tests extract $cell]
    file delete -force $dir
    file mkdir $dir
    file copy $mag $dir
    set script [file join $dir extract.tcl]
    set out [open $script w]
    puts $out [list load [file normalize [file join $dir $cell.mag]]]
    puts $out "extract no all\nextract all\nexit 0"
    close $out
    exec magic -dnull -noconsole -rcfile $magicrc $script >& [file join $dir extract.log]
    set in [open [file join $dir $cell.ext]]
    set nodes {}
    foreach line [split [read $in] \n] {
        if {[regexp {^(node|substrate) "([^"]+)"} $line -> kind name]} {
            lappend nodes $name
        }
    }
    close $in
    return [lsort $nodes]
}

# Lines of a SPICE file that are neither comments nor blank
proc ::shieldtest::statements {file} {
    set in [open $file]
    set lines {}
    foreach line [split [read $in] \n] {
        if {$line ne "" && ![string match {[*]*} $line]} {
            lappend lines $line
        }
    }
    close $in
    return $lines
}

# ---------------------------------------------------------------------------
# Options
# ---------------------------------------------------------------------------

test shield-unknown {an unknown option names the known ones} -body {
    ::shieldtest::refused tsr1 {rp::shield_route tsr1 -path {0 0 10 0} -layer m2}
} -result {rp::shield_route: unknown option -layer (known: -path, -width, -shield, -ends, -net, -vss)}

test shield-path-missing {no path given} -body {
    ::shieldtest::refused tsr2 {rp::shield_route tsr2}
} -result {rp::shield_route: -path needs at least two points, got 0}

test shield-path-one-point {a path of one point} -body {
    ::shieldtest::refused tsr3 {rp::shield_route tsr3 -path {0 0}}
} -result {rp::shield_route: -path needs at least two points, got 1}

test shield-path-odd {a path with a coordinate missing} -body {
    ::shieldtest::refused tsr4 {rp::shield_route tsr4 -path {0 0 10}}
} -result {rp::shield_route: -path holds 3 numbers, not x y pairs}

test shield-path-garbled {a coordinate that is not a number} -body {
    ::shieldtest::refused tsr5 {rp::shield_route tsr5 -path {0 0 ten 0}}
} -result {rp::shield_route: -path 'ten' is not a length in um}

test shield-path-unbalanced {a path that is not a list} -body {
    ::shieldtest::refused tsr6 {rp::shield_route tsr6 -path "0 0 \{10 0"}
} -result "rp::shield_route: -path '0 0 \{10 0' is not a list of x y pairs in um"

test shield-path-off-grid {a point off the 5 nm grid} -body {
    ::shieldtest::refused tsr7 {rp::shield_route tsr7 -path {0 0 10.0025 0}}
} -result {rp::shield_route: -path 10.0025 um is off the kit's 5 nm grid}

test shield-path-diagonal {a diagonal segment} -body {
    ::shieldtest::refused tsr8 {rp::shield_route tsr8 -path {0 0 10 0 15 5}}
} -result {rp::shield_route: -path segment 2 from (10, 0) um to (15, 5) um is neither horizontal nor vertical}

test shield-path-zero {a segment of zero length} -body {
    ::shieldtest::refused tsr9 {rp::shield_route tsr9 -path {0 0 10 0 10 0 10 10}}
} -result {rp::shield_route: -path segment 2 has zero length at (10, 0) um}

test shield-path-reversal {a path that turns straight back} -body {
    ::shieldtest::refused tsr10 {rp::shield_route tsr10 -path {0 0 10 0 5 0}}
} -result {rp::shield_route: -path turns straight back at (10, 0) um, between segments 1 and 2}

test shield-path-reversal-vertical {the same turn on a vertical segment} -body {
    ::shieldtest::refused tsr11 {rp::shield_route tsr11 -path {0 0 0 -10 0 5}}
} -result {rp::shield_route: -path turns straight back at (0, -10) um, between segments 1 and 2}

test shield-width-below {a net just under met2's least width} -body {
    ::shieldtest::refused tsr12 {rp::shield_route tsr12 -path $::shieldtest::path -width 0.135}
} -result {rp::shield_route: -width 0.135 um is below the kit's minimum of 0.14 um (m2.1)}

test shield-width-above {a net just over 20 um wide} -body {
    ::shieldtest::refused tsr13 {rp::shield_route tsr13 -path $::shieldtest::path -width 20.005}
} -result {rp::shield_route: -width 20.005 um is above the limit of 20 um}

test shield-width-uncentred {a net width that cannot be centred on the path} -body {
    ::shieldtest::refused tsr14 {rp::shield_route tsr14 -path $::shieldtest::path -width 0.505}
} -result {rp::shield_route: -width 0.505 um is not a multiple of 0.01 um, so the net cannot be centred on the path on the kit's 5 nm grid}

test shield-shield-below {a shield just too narrow for its via2 row} -body {
    ::shieldtest::refused tsr15 {rp::shield_route tsr15 -path $::shieldtest::path -shield 0.365}
} -result {rp::shield_route: -shield 0.365 um is below the kit's minimum of 0.37 um (via2.1a, via2.5)}

test shield-ends-layer {an end on a layer the route does not reach} -body {
    ::shieldtest::refused tsr16 {rp::shield_route tsr16 -path $::shieldtest::path -ends {m1 m5}}
} -result {rp::shield_route: -ends layer 'm5' is not one of: m1, m2, m3, m4}

test shield-ends-one {one end layer for two ends} -body {
    ::shieldtest::refused tsr17 {rp::shield_route tsr17 -path $::shieldtest::path -ends m1}
} -result {rp::shield_route: -ends 'm1' must name two layers, one for each end of the path}

test shield-net-same {the net and its shield on one name} -body {
    ::shieldtest::refused tsr18 {rp::shield_route tsr18 -path $::shieldtest::path -net VSS}
} -result {rp::shield_route: -net and -vss are both 'VSS'; the net and its shield must differ}

test shield-net-garbled {a net name of two words} -body {
    ::shieldtest::refused tsr19 {rp::shield_route tsr19 -path $::shieldtest::path -vss {V SS}}
} -result {rp::shield_route: -vss 'V SS' is not a net name (one word of letters, digits and _ [ ] < > .)}

# ---------------------------------------------------------------------------
# Path limits
# ---------------------------------------------------------------------------

test shield-path-close {a U-turn just too tight for two shields} -body {
    ::shieldtest::refused tsr20 {rp::shield_route tsr20 -path {0 0 20 0 20 2.175 0 2.175}}
} -result {rp::shield_route: -path segments 1 and 3 come within 2.175 um of each other, under the 2.18 um that keeps their shields apart (m3.3d)}

test shield-path-close-end {a path that comes back over its capped first end} -body {
    ::shieldtest::refused tsr21 {rp::shield_route tsr21 -path {0 0 20 0 20 2.2 -5 2.2} -ends {m3 m1}}
} -result {rp::shield_route: -path segment 3 comes within 2.2 um of the first point, under the 2.24 um that keeps it clear of the m3 via stack's shield (m3.3d)}

test shield-path-close-ends {two capped ends too near each other} -body {
    ::shieldtest::refused tsr22 {rp::shield_route tsr22 -path {0 0 2 0 2 2}}
} -result {rp::shield_route: the ends of -path lie 2 um apart, under the 2.24 um that keeps their via stacks' shields apart (m3.3d)}

test shield-path-short {a straight route too short for its tap and vias} -body {
    ::shieldtest::refused tsr23 {rp::shield_route tsr23 -path {0 0 2.395 0}}
} -result {rp::shield_route: -path leaves no straight run of 0.41 um clear of its bends and ends for the substrate tap and the stitching vias (the longest is 0.405 um)}

# ---------------------------------------------------------------------------
# Straight-on points and end segments
# ---------------------------------------------------------------------------

test shield-straight-on {a point where the path runs straight on, nearer than the shield spacing, is merged} -body {
    dict get [rp::shield_route tsr46 -path {0 0 10 0 11 0 30 0}] segments
} -result {{m2 0 0 30000 0}}

test shield-straight-on-runs {straight-on points in a row, on a vertical run and before a bend} -body {
    dict get [rp::shield_route tsr47 -path {0 0 0 5 0 6 0 7 10 7 12 7}] segments
} -result {{m2 0 0 0 7000} {m2 0 7000 12000 7000}}

test shield-straight-on-names {a refusal names the -path segments as given} -body {
    list [::shieldtest::refused tsr48 {rp::shield_route tsr48 \
            -path {0 0 10 0 10.5 0 10.5 2.175 10 2.175 0 2.175}}] \
        [::shieldtest::refused tsr48 {rp::shield_route tsr48 \
            -path {0 0 20 0 20 1 20 2.2 -5 2.2} -ends {m3 m1}}]
} -result {{rp::shield_route: -path segments 1 to 2 and 4 to 5 come within 2.175 um of each other, under the 2.18 um that keeps their shields apart (m3.3d)} {rp::shield_route: -path segment 4 comes within 2.2 um of the first point, under the 2.24 um that keeps it clear of the m3 via stack's shield (m3.3d)}}

test shield-open-last-short {an open last segment just under o after its bend} -body {
    ::shieldtest::refused tsr49 {rp::shield_route tsr49 -path {0 0 20 0 20 -0.885} -ends {m1 m2}}
} -result {rp::shield_route: -path reaches its open last end (20, -0.885) um 0.885 um from the bend at (20, 0) um, under the 0.89 um that keeps the shield past the bend clear of the net's end (-width 0.5 um, -shield 0.5 um)}

test shield-open-issue-calls {the three calls that shorted NET to VSS at an open end are refused} -body {
    list [::shieldtest::refused tsr50 {rp::shield_route tsr50 -path {0 0 20 0 20 -0.5} -ends {m1 m2}}] \
        [::shieldtest::refused tsr50 {rp::shield_route tsr50 -path {0 -0.5 0 0 20 0} -ends {m2 m1}}] \
        [::shieldtest::refused tsr50 {rp::shield_route tsr50 \
            -path {0 0 0 -1.445 24.865 -1.445 24.865 -5.665} -width 0.72 -shield 5.53 -ends {m1 m2}}]
} -result {{rp::shield_route: -path reaches its open last end (20, -0.5) um 0.5 um from the bend at (20, 0) um, under the 0.89 um that keeps the shield past the bend clear of the net's end (-width 0.5 um, -shield 0.5 um)} {rp::shield_route: -path reaches its open first end (0, -0.5) um 0.5 um from the bend at (0, 0) um, under the 0.89 um that keeps the shield past the bend clear of the net's end (-width 0.5 um, -shield 0.5 um)} {rp::shield_route: -path reaches its open last end (24.865, -5.665) um 4.22 um from the bend at (24.865, -1.445) um, under the 6.17 um that keeps the shield past the bend clear of the net's end (-width 0.72 um, -shield 5.53 um)}}

test shield-open-at-least {open end segments of exactly o draw, and a straight open end needs none} -body {
    list [dict get [rp::shield_route tsr51 -path {0 0 20 0 20 -0.89} -ends {m1 m2}] bbox] \
        [dict get [rp::shield_route tsr52 -path {0 -0.89 0 0 20 0} -ends {m2 m1}] bbox] \
        [dict get [rp::shield_route tsr53 -path {0 0 20 0 20.5 0} -ends {m1 m2}] bbox]
} -result {{-890 -890 20890 890} {-890 -890 20890 890} {-890 -890 20500 890}}

test shield-open-merged {an end segment is judged after straight-on points are merged} -body {
    list [::shieldtest::refused tsr54 {rp::shield_route tsr54 -path {0 0 20 0 20 -0.4 20 -0.885} -ends {m1 m2}}] \
        [dict get [rp::shield_route tsr55 -path {0 0 20 0 20 -0.4 20 -0.89} -ends {m1 m2}] segments]
} -result {{rp::shield_route: -path reaches its open last end (20, -0.885) um 0.885 um from the bend at (20, 0) um, under the 0.89 um that keeps the shield past the bend clear of the net's end (-width 0.5 um, -shield 0.5 um)} {{m2 0 0 20000 0} {m2 20000 0 20000 -890}}}

test shield-capped-bend {a capped end whose square reaches out of the bands keeps the next segment clear of it} -body {
    list [::shieldtest::refused tsr56 {rp::shield_route tsr56 -path {0 0 2.235 0 2.235 20} -ends {m3 m2}}] \
        [::shieldtest::refused tsr56 {rp::shield_route tsr56 \
            -path {0 0 0 0.635 25.53 0.635} -width 0.3 -shield 0.62 -ends {m1 m2}}] \
        [::shieldtest::refused tsr56 {rp::shield_route tsr56 -path {-20 2.235 2.235 2.235 2.235 0} -ends {m2 m3}}]
} -result {{rp::shield_route: -path segment 2 comes within 2.235 um of the first point, under the 2.24 um that keeps it clear of the m3 via stack's shield (m3.3d)} {rp::shield_route: -path segment 2 comes within 0.635 um of the first point, under the 2.23 um that keeps it clear of the m1 via stack's shield (m3.3d)} {rp::shield_route: -path segment 1 comes within 2.235 um of the last point, under the 2.24 um that keeps it clear of the m3 via stack's shield (m3.3d)}}

test shield-capped-bend-at-least {the same ends at the least distance, and a met1 end inside the bands at any distance} -body {
    list [dict get [rp::shield_route tsr57 -path {0 0 2.24 0 2.24 20} -ends {m3 m2}] segments] \
        [dict get [rp::shield_route tsr58 -path {0 0 0.3 0 0.3 20} -ends {m1 m2}] segments]
} -result {{{m2 0 0 2240 0} {m2 2240 0 2240 20000}} {{m2 0 0 300 0} {m2 300 0 300 20000}}}

test shield-nothing-left {refusals leave no cell, record or file behind} -body {
    foreach ::shieldtest::script {
        {rp::shield_route tsr24 -path {0 0 10 10}}
        {rp::shield_route tsr24 -path {0 0 2.395 0}}
        {rp::shield_route tsr24 -path {0 0 10 0} -ends {m1 m9}}
    } {
        ::shieldtest::refused tsr24 $::shieldtest::script
    }
    list [lsearch -exact [cellname list allcells] tsr24] [catch {rp::routes tsr24}]
} -result {-1 1}

# ---------------------------------------------------------------------------
# Gap and records
# ---------------------------------------------------------------------------

test shield-gap-wide {a net or a shield over 3 um takes the wide spacing, in either order} -body {
    set ::shieldtest::result {}
    foreach {::shieldtest::cell ::shieldtest::width ::shieldtest::shield} {
        tsr25 3.01 0.5
        tsr26 0.5  3.01
        tsr27 3.0  3.0
    } {
        lappend ::shieldtest::result [dict get [rp::shield_route $::shieldtest::cell \
            -path {0 0 20 0} -width $::shieldtest::width -shield $::shieldtest::shield] gap]
    }
    set ::shieldtest::result
} -result {280 280 140}

test shield-records {segments are returned and kept for reading back} -body {
    set ::shieldtest::result [rp::shield_route tsr28 -path $::shieldtest::path]
    set ::shieldtest::route [lindex [rp::routes tsr28] 0]
    list [dict get $::shieldtest::result segments] \
        [expr {[dict get $::shieldtest::route segments] eq [dict get $::shieldtest::result segments]}] \
        [dict get $::shieldtest::result ports] [dict get $::shieldtest::result devices] \
        [dict get $::shieldtest::route ends] [llength [dict get $::shieldtest::route openings]]
} -result {{{m2 0 0 20000 0} {m2 20000 0 20000 10000}} 1 {NET VSS} {} {m1 m3} 2}

test shield-zone {an end's square is set by its shield or by its plane opening} -body {
    list [dict get [rp::shield_route tsr41 -path {0 0 10 0} -ends {m3 m3}] bbox] \
        [dict get [rp::shield_route tsr42 -path {0 0 10 0} -ends {m3 m3} -shield 1.0] bbox] \
        [dict get [rp::shield_route tsr43 -path {0 0 10 0} -ends {m3 m3} -width 0.14] bbox]
} -result {{-950 -950 10950 950} {-1390 -1390 11390 1390} {-945 -945 10945 945}}

# ---------------------------------------------------------------------------
# Shield check
# ---------------------------------------------------------------------------

test shield-check-drawn {the check finds nothing missing on drawn routes} -body {
    rp::shield_route tsr29 -path {0 0 40 0 40 20} -width 0.5 -shield 0.5 -ends {m1 m4}
    rp::shield_route tsr30 -path {0 0 10 0 10 10 20 10 20 -5} -width 0.14 -shield 0.37 \
        -ends {m3 m2}
    rp::shield_route tsr31 -path {0 0 0 20 -15 20} -width 3.02 -ends {m2 m2}
    list [::shieldtest::holes tsr29] [::shieldtest::holes tsr30] [::shieldtest::holes tsr31]
} -result {{} {} {}}

test shield-check-side {a piece cut from one side shield is reported there} -body {
    rp::shield_route tsr32 -path $::shieldtest::path
    load tsr32 -silent
    rp::erase m2 9000 -890 10000 -390
    ::shieldtest::holes tsr32
} -result {{side m2 9.5 -0.64}}

test shield-check-corner {a cut at the outer corner is reported on both segments} -body {
    rp::shield_route tsr33 -path $::shieldtest::path
    load tsr33 -silent
    rp::erase m2 20390 -890 20890 -390
    ::shieldtest::holes tsr33
} -result {{side m2 20.515 -0.64} {side m2 20.64 -0.515}}

test shield-check-below {a cut in the met1 plane under the net} -body {
    rp::shield_route tsr34 -path $::shieldtest::path
    load tsr34 -silent
    rp::erase m1 5000 -300 6000 300
    ::shieldtest::holes tsr34
} -result {{below m1 5.5 0}}

test shield-check-above {a cut in the met3 plane over the second segment} -body {
    rp::shield_route tsr35 -path $::shieldtest::path
    load tsr35 -silent
    rp::erase m3 19700 5000 20300 6000
    ::shieldtest::holes tsr35
} -result {{above m3 20 5.5}}

test shield-check-empty {a route without segments fails the check} -body {
    set ::shieldtest::route [lindex [rp::routes tsr28] 0]
    dict set ::shieldtest::route segments {}
    list [rp::geom::shieldHoles [rp::geom::boxes tsr28] [list $::shieldtest::route]] \
        [rp::geom::shieldHoles [rp::geom::boxes tsr28] {}]
} -result {{{no segments}} {{no segments}}}

test shield-check-shapes {the check finds nothing missing on other shapes} -body {
    rp::shield_route tsr36 -path {0 0 15 0 15 15 0 15 0 30} -ends {m4 m1}
    rp::shield_route tsr37 -path {0 0 20 0 20 2.18 0 2.18} -ends {m2 m2}
    rp::shield_route tsr44 -path {0 0 20 0 20 2.24 -5 2.24} -ends {m3 m1}
    list [::shieldtest::holes tsr36] [::shieldtest::holes tsr37] [::shieldtest::holes tsr44]
} -result {{} {} {}}

# ---------------------------------------------------------------------------
# Netlist and connectivity
# ---------------------------------------------------------------------------
#
# signoff's lvs refuses a schematic without devices, which a shielded
# route is; the node cases stand in for it.  Magic's extraction must find
# exactly two nodes, the net and the shield, each holding its labels.

test shield-netlist {the subcircuit has ports NET and VSS and no device} -body {
    rp::shield_route tsr39 -path $::shieldtest::path
    set ::shieldtest::spice [lindex [rp::write tsr39 $::shieldtest::out] 2]
    ::shieldtest::statements $::shieldtest::spice
} -result {{.subckt tsr39 NET VSS} .ends}

test shield-netlist-names {ports take the names given} -body {
    rp::shield_route tsr45 -path $::shieldtest::path -net VN -vss VSSA
    set ::shieldtest::spice [lindex [rp::write tsr45 $::shieldtest::out] 2]
    ::shieldtest::statements $::shieldtest::spice
} -result {{.subckt tsr45 VN VSSA} .ends}

# every route with a committed netlist, in cells/ or cells/sizes/
namespace eval ::shieldtest {
    variable netlist; variable folder
    variable routes [lsort [glob -nocomplain cells/rp_shield_route*.spice \
        cells/sizes/rp_shield_route*.spice]]
    if {![llength $routes]} {
        error "no shielded route netlist in cells/ or cells/sizes/"
    }
    foreach netlist $routes {
        set cell [file rootname [file tail $netlist]]
        set folder [expr {[file tail [file dirname $netlist]] eq "sizes" ? "build/sizes/mag" : "build/mag"}]
        test shield-connected-$cell "the built $cell extracts as NET and VSS" -body {
            ::shieldtest::nodes [file join $folder $cell.mag]
        } -result {NET VSS}
    }
}

test shield-connected-open-ends {a route open at both ends, its shields joined only by vias} -body {
    set ::shieldtest::mag [lindex [rp::write tsr31 $::shieldtest::out] 0]
    ::shieldtest::nodes $::shieldtest::mag
} -result {NET VSS}

test shield-connected-broken {without its vias the shield falls apart into more nodes} -body {
    rp::shield_route tsr40 -path $::shieldtest::path
    load tsr40 -silent
    rp::erase via1 -2000 -2000 22000 12000
    rp::erase via2 -2000 -2000 22000 12000
    set ::shieldtest::mag [lindex [rp::write tsr40 $::shieldtest::out] 0]
    expr {[llength [::shieldtest::nodes $::shieldtest::mag]] > 2}
} -result 1

cleanupTests
