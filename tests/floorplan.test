# ---------------------------------------------------------------------------
# floorplan.test: floorplans, placement, pins, wires and vias
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
package require rajprim

namespace eval ::floortest {
    variable out build/tests/floorplan

    # a part off the origin, crossed on its bottom and left sides
    variable part {
        part core -inner {3 5 23 25} -crossings {{VN m2 bottom 10 1} {X m3 left 12 1.2}}
    }

    # cases' scratch
    variable placed; variable pin; variable message; variable result
}

# The message of a floorplan that is refused
proc ::floortest::refused {declarations {cell tfp_bad}} {
    if {![catch {rp::floorplan $cell $declarations} message]} {
        error "rp::floorplan accepted '$declarations'"
    }
    return $message
}

# The message of a body that fails
proc ::floortest::fails {body} {
    if {![catch {uplevel 1 $body} message]} {
        error "'[string trim $body]' did not fail"
    }
    return $message
}

# An instance's bounding box as Magic holds it in the loaded cell, in nm
proc ::floortest::instanceBox {name} {
    select cell $name
    set box [lmap v [box values] {expr {$v * [rp::r grid]}}]
    select clear
    return $box
}

# Every file under a folder, relative to it
proc ::floortest::files {dir} {
    set found {}
    foreach path [glob -nocomplain -directory $dir *] {
        if {[file isdirectory $path]} {
            foreach below [files $path] {
                lappend found [file join [file tail $path] $below]
            }
        } else {
            lappend found [file tail $path]
        }
    }
    return [lsort $found]
}

# ---------------------------------------------------------------------------
# Child cells
# ---------------------------------------------------------------------------

rp::switch_array tfp_sw -type nfet_01v8 -w 1 -l 0.15 -nf 2
rp::moscap tfp_cap -w 2 -l 1 -nf 2 -rows 1

# The hand-computed boxes of the placement cases start from these, so a
# change to the generator shows here first.
test floorplan-child-boxes {the switch's own D box and bounding box} -body {
    load tfp_sw -silent
    list [dict get $::rp::record(tfp_sw) boxes D] [rp::bbox]
} -result {{{m2 425 570 685 1000}} {-1105 -1200 2215 2200}}

# ---------------------------------------------------------------------------
# Declarations
# ---------------------------------------------------------------------------

test floorplan-kind {an unknown kind of declaration} -body {
    ::floortest::refused {wall core -inner {0 0 20 20}}
} -result {rp::floorplan: 'wall' in the floorplan of tfp_bad is not 'part' or 'route'}

test floorplan-no-name {a part and a route without a name} -body {
    list [::floortest::refused {part -inner {0 0 20 20}}] [::floortest::refused {route}]
} -result {{rp::floorplan: a part in the floorplan of tfp_bad has no name} {rp::floorplan: a route in the floorplan of tfp_bad has no name}}

test floorplan-duplicate {a part and a route declared twice} -body {
    list [::floortest::refused {part core -inner {0 0 20 20} part core -inner {0 0 5 5}}] \
        [::floortest::refused {route VN -path {0 0 0 5} route VN -path {0 0 5 0}}]
} -result {{rp::floorplan: part core is declared twice in the floorplan of tfp_bad} {rp::floorplan: route VN is declared twice in the floorplan of tfp_bad}}

test floorplan-option-value {an option without its value} -body {
    ::floortest::refused {part core -inner}
} -result {rp::floorplan: part core: option -inner has no value}

test floorplan-option-unknown {an unknown option of a part and of a route} -body {
    list [::floortest::refused {part core -inner {0 0 20 20} -height 3}] \
        [::floortest::refused {route VN -path {0 0 0 5} -layer m2}]
} -result {{rp::floorplan: part core: unknown option -height (known: -inner, -width, -crossings)} {rp::floorplan: route VN: unknown option -layer (known: -origin, -path, -width, -shield, -ends)}}

test floorplan-inner-count {an inner box of three numbers, and one missing} -body {
    list [::floortest::refused {part core -inner {0 0 20}}] \
        [::floortest::refused {part core -width 1.7}]
} -result {{rp::floorplan: part core: -inner '0 0 20' is not {x0 y0 x1 y1}} {rp::floorplan: part core: -inner '' is not {x0 y0 x1 y1}}}

test floorplan-inner-number {an inner box with a word in it} -body {
    ::floortest::refused {part core -inner {0 0 x 20}}
} -result {rp::floorplan: part core: -inner 'x' is not a length in um}

test floorplan-inner-empty {inner boxes of no width and turned inside out} -body {
    list [::floortest::refused {part core -inner {0 0 0 20}}] \
        [::floortest::refused {part core -inner {0 20 20 0}}]
} -result {{rp::floorplan: part core: -inner '0 0 0 20' is empty} {rp::floorplan: part core: -inner '0 20 20 0' is empty}}

test floorplan-inner-grid {an inner box off the 5 nm grid} -body {
    ::floortest::refused {part core -inner {0 0 20.002 20}}
} -result {rp::floorplan: part core: -inner 20.002 um is off the kit's 5 nm grid}

test floorplan-crossing-words {a crossing of four words} -body {
    ::floortest::refused {part core -inner {0 0 20 20} -crossings {{VN m2 bottom 10}}}
} -result {rp::floorplan: part core: crossing 'VN m2 bottom 10' is not {net layer side at width}}

test floorplan-crossing-layer {a crossing on met1} -body {
    ::floortest::refused {part core -inner {0 0 20 20} -crossings {{VN m1 bottom 10 1}}}
} -result {rp::floorplan: part core: crossing 'VN m1 bottom 10 1': layer 'm1' is not one of: m2, m3, m4, m5}

test floorplan-crossing-side {a crossing on a side that is not one} -body {
    ::floortest::refused {part core -inner {0 0 20 20} -crossings {{VN m2 north 10 1}}}
} -result {rp::floorplan: part core: crossing 'VN m2 north 10 1': side 'north' is not one of: bottom, top, left, right}

test floorplan-route-origin {a route origin of three numbers} -body {
    ::floortest::refused {route VN -origin {1 2 3} -path {0 0 0 5}}
} -result {rp::floorplan: route VN: -origin '1 2 3' is not {x y}}

test floorplan-empty {a floorplan with nothing declared} -body {
    list [::floortest::refused {}] [::floortest::refused "\n    \n"]
} -result {{rp::floorplan: the floorplan of tfp_bad declares no part and no route} {rp::floorplan: the floorplan of tfp_bad declares no part and no route}}

test floorplan-not-list {declarations that are not a Tcl list} -body {
    ::floortest::refused "part \{core -inner {0 0 20 20}"
} -result {rp::floorplan: the declarations of tfp_bad are not a Tcl list}

test floorplan-cell-name {a cell name of two words} -body {
    ::floortest::refused {part core -inner {0 0 20 20}} {tfp bad}
} -result {rp::floorplan: cell name 'tfp bad' must be a word of letters, digits and _}

test floorplan-refused-keeps {a refused floorplan stores nothing and keeps the one before} -body {
    rp::floorplan tfp_keep {part core -inner {0 0 20 20}}
    ::floortest::refused {part core -inner {0 0 20}} tfp_keep
    list [dict get [rp::planItem tfp_keep part core] inner] \
        [::floortest::fails {rp::plan tfp_bad}]
} -result {{0 0 20000 20000} {rp::plan: no floorplan is declared for tfp_bad}}

test floorplan-plan-item {a part and a route read back, and one not declared} -body {
    rp::floorplan tfp_items "$::floortest::part
        route VN -origin {10 -6} -path {0 0 0 10} -ends {m2 m2}"
    list [rp::planItem tfp_items part core] [rp::planItem tfp_items route VN] \
        [::floortest::fails {rp::planItem tfp_items part ring}]
} -result {{inner {3000 5000 23000 25000} width 1700 crossings {{VN m2 bottom 10000 1000} {X m3 left 12000 1200}}} {origin {10000 -6000} args {-path {0 0 0 10} -width 0.5 -shield 0.5 -ends {m2 m2} -net VN}} {rp::plan: the floorplan of tfp_items declares no part ring}}

test floorplan-part-gaps {crossings as ring gaps, from the inner box's corner} -body {
    rp::floorplan tfp_gaps $::floortest::part
    rp::partGaps [rp::planItem tfp_gaps part core]
} -result {{bottom 7 1 m2} {left 7 1.2 m3}}

# ---------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------

test floorplan-place-orient {an orientation that is not one of the four} -body {
    rp::assemble tfp_orient {
        set ::floortest::message [::floortest::fails {rp::place sw tfp_sw 0 0 90}]
    }
    set ::floortest::message
} -result {rp::place: orientation '90' is not one of: 0, h, v, 180}

test floorplan-place-twice {an instance name used twice} -body {
    rp::assemble tfp_twice {
        rp::place sw tfp_sw 0 0
        set ::floortest::message [::floortest::fails {rp::place sw tfp_sw 5 0}]
    }
    list $::floortest::message [dict keys [rp::instances tfp_twice]]
} -result {{rp::place: tfp_twice has an instance sw already} sw}

test floorplan-place-undrawn {a cell that no generator drew} -body {
    rp::assemble tfp_undrawn {
        set ::floortest::message [::floortest::fails {rp::place sw tfp_nosuch 0 0}]
    }
    set ::floortest::message
} -result {rp::place: cell tfp_nosuch was not drawn by a generator in this session}

test floorplan-place-inputs {an instance name of two words and an origin off the grid} -body {
    rp::assemble tfp_inputs {
        set ::floortest::message [list [::floortest::fails {rp::place {s w} tfp_sw 0 0}] \
            [::floortest::fails {rp::place sw tfp_sw 0.002 0}]]
    }
    set ::floortest::message
} -result {{rp::place: instance name 's w' must be a word of letters, digits and _} {rp::place: -x 0.002 um is off the kit's 5 nm grid}}

test floorplan-place-generator {a place while a generator's cell is current} -body {
    rp::generate test tfp_lone {
        rp::paint m1 0 0 500 500
    }
    ::floortest::fails {rp::place sw tfp_sw 0 0}
} -result {rp::place: tfp_lone is not being assembled}

# The assembly has returned, so its cell must take no further instance.
test floorplan-place-after {a place after rp::assemble has returned} -body {
    rp::assemble tfp_done {
        rp::place sw tfp_sw 0 0
    }
    set ::floortest::result [list [catch {rp::place late tfp_sw 10 0} message] $message]
    lappend ::floortest::result [dict keys [rp::instances tfp_done]]
} -result {1 {rp::place: tfp_done is not being assembled} sw}

# The switch's D box (425 570 685 1000 nm) and bounding box (-1105 -1200
# 2215 2200 nm), turned by hand and moved to the origin 3.1 7.45 um.
foreach {orient pin bbox} {
    0   {m2 3525 8020 3785 8450} {1995 6250 5315 9650}
    h   {m2 2415 8020 2675 8450} {885 6250 4205 9650}
    v   {m2 3525 6450 3785 6880} {1995 5250 5315 8650}
    180 {m2 2415 6450 2675 6880} {885 5250 4205 8650}
} {
    test floorplan-place-$orient "pin and bounding box of the switch placed $orient" -body {
        rp::assemble tfp_turn_$orient {
            set ::floortest::placed [rp::place sw tfp_sw 3.1 7.45 $orient]
            set ::floortest::pin [rp::pin sw D]
        }
        load tfp_turn_$orient -silent
        list $::floortest::pin $::floortest::placed [::floortest::instanceBox sw]
    } -result [list $pin $bbox $bbox]
}

# ---------------------------------------------------------------------------
# Pins
# ---------------------------------------------------------------------------

test floorplan-pin-unknown {an unknown instance, an unknown port, a port off the layer} -body {
    rp::assemble tfp_pin {
        rp::place sw tfp_sw 0 0
        set ::floortest::message [list [::floortest::fails {rp::pin nosuch D}] \
            [::floortest::fails {rp::pin sw Q}] [::floortest::fails {rp::pin sw D m1}]]
    }
    set ::floortest::message
} -result {{rp::pin: tfp_pin has no instance nosuch} {rp::pin: tfp_sw has no port Q} {rp::pin: port D of instance sw has no box on m1}}

test floorplan-pins-twice {both straps of the capacitor's TOP, and the first alone} -body {
    rp::assemble tfp_straps {
        rp::place cap tfp_cap 4.5 -2.5
        set ::floortest::result [list [rp::pins cap TOP] [rp::pin cap TOP m2]]
    }
    set ::floortest::result
} -result {{{m2 4435 -3060 4755 -2740} {m2 7055 -3060 7375 -2740}} {m2 4435 -3060 4755 -2740}}

# ---------------------------------------------------------------------------
# Rings and routes
# ---------------------------------------------------------------------------

test floorplan-ring {the part's ring placed at its inner corner, gaps where declared} -body {
    rp::floorplan tfp_ringed $::floortest::part
    rp::assemble tfp_ringed {
        rp::ring tfp_ringed core
    }
    set boxes [rp::geom::flatBoxes tfp_ringed]
    set holes {}
    foreach layer {MET1 MET2 MET3} {
        lappend holes $layer [rp::geom::ringHoles [dict get $boxes $layer] 3000 5000 23000 25000 1700]
    }
    list [rp::instances tfp_ringed] $holes
} -result {{ring_core {cell tfp_ringed_ring_core origin {3000 5000} orient 0 bbox {1300 3300 24700 26700}}} {MET1 {} MET2 {{bottom 9500 10500}} MET3 {{left 11400 12600}}}}

test floorplan-route-at {a declared route placed at its origin} -body {
    rp::floorplan tfp_routed {route VN -origin {3 -7} -path {0 0 0 10 4 10} -ends {m2 m2}}
    rp::assemble tfp_routed {
        rp::routeAt tfp_routed VN
    }
    dict get [rp::instances tfp_routed] route_VN origin
} -result {3000 -7000}

test floorplan-route-record {a route's record moved to its origin, no scratch cell left} -body {
    rp::floorplan tfp_record {route VN -origin {3 -7} -path {0 0 0 10 4 10}}
    rp::shield_route tfp_record_ref -net VN -path {0 0 0 10 4 10} -width 0.5 -shield 0.5 \
        -ends {m1 m3}
    set moved {}
    foreach opening [dict get [lindex [rp::routes tfp_record_ref] 0] openings] {
        lassign $opening layer x0 y0 x1 y1
        lappend moved [list $layer [expr {$x0 + 3000}] [expr {$y0 - 7000}] \
            [expr {$x1 + 3000}] [expr {$y1 - 7000}]]
    }
    set records [rp::routeRecord tfp_record VN]
    list [llength $records] [dict get [lindex $records 0] segments] \
        [expr {[dict get [lindex $records 0] openings] eq $moved}] [llength $moved] \
        [lsearch -exact [cellname list allcells] rp_scratch_route] \
        [info exists ::rp::record(rp_scratch_route)]
} -result {1 {{m2 3000 -7000 3000 3000} {m2 3000 3000 7000 3000}} 1 2 -1 0}

test floorplan-route-record-inside {a record read during an assembly leaves the assembly current} -body {
    rp::floorplan tfp_inside {route VN -origin {0 0} -path {0 0 0 10}}
    rp::switch_array tfp_inside_sw -w 2 -nf 2
    rp::assemble tfp_inside {
        set ::floortest::message [llength [rp::routeRecord tfp_inside VN]]
        rp::place sw tfp_inside_sw 0 0
    }
    list $::floortest::message [dict keys [rp::instances tfp_inside]]
} -result {1 sw}

# ---------------------------------------------------------------------------
# Wires and vias
# ---------------------------------------------------------------------------

test floorplan-wire-refused {a diagonal segment, a single point and an odd width} -body {
    rp::generate test tfp_wires {
        set ::floortest::message [list \
            [::floortest::fails {rp::wire m1 0.4 {0 0 2 0 3 1}}] \
            [::floortest::fails {rp::wire m1 0.4 {2 3}}] \
            [::floortest::fails {rp::wire m1 0.305 {0 0 2 0}}]]
        rp::paint m2 0 0 500 500
    }
    list $::floortest::message [dict keys [rp::geom::boxes tfp_wires]]
} -result {{{rp::wire: segment 2 0 to 3 1 is not horizontal or vertical} {rp::wire: '2 3' is not a path of two or more points} {rp::wire: width 0.305 um is not a multiple of 0.01 um}} MET2}

test floorplan-wire-bends {a path with two bends, the last run leftward} -body {
    rp::generate test tfp_bend {
        rp::wire m2 0.4 {0 0 4 0 4 3 1 3}
    }
    lsort [dict get [rp::geom::boxes tfp_bend] MET2]
} -result {{-200 -200 4200 200} {3800 200 4200 2800} {800 2800 4200 3200}}

test floorplan-via-least {met1 to met2 is the least stack, centred on the point} -body {
    rp::generate test tfp_via12 {
        set ::floortest::result [rp::via m1 m2 1.2 3.4]
    }
    list $::floortest::result [dict get [rp::geom::boxes tfp_via12] MET2]
} -result {{1040 3240 1360 3560} {{1040 3240 1360 3560}}}

# The stack alone needs 0.38 um; met3 needs 0.24 um2, which a square of
# 0.49 um holds and one of 0.48 um does not.
test floorplan-via-area {met2 to met4 grown until met3 holds its least area} -body {
    rp::generate test tfp_via24 {
        set ::floortest::result [rp::via m2 m4 -2.5 4.05]
    }
    lassign [dict get [rp::geom::boxes tfp_via24] MET3] met3
    lassign $met3 x0 y0 x1 y1
    list $::floortest::result $met3 [expr {($x1 - $x0) * ($y1 - $y0) >= [rp::r m3.area]}]
} -result {{-2745 3805 -2255 4295} {-2745 3805 -2255 4295} 1}

# ---------------------------------------------------------------------------
# Assembly
# ---------------------------------------------------------------------------

test floorplan-assemble-nested {an assembly inside an assembly} -body {
    rp::assemble tfp_outer {
        set ::floortest::message [::floortest::fails {rp::assemble tfp_inner {}}]
        rp::place sw tfp_sw 0 0
    }
    list $::floortest::message [rp::assembled tfp_outer] \
        [lsearch -exact [cellname list allcells] tfp_inner]
} -result {{rp::assemble: tfp_outer is being assembled; assemblies do not nest} 1 -1}

test floorplan-assemble-error {an error in the body removes the half-drawn cell} -body {
    set ::floortest::result [list [catch {
        rp::assemble tfp_broken {
            rp::place sw tfp_sw 0 0
            error "body failed"
        }
    } message] $message]
    lappend ::floortest::result [rp::assembled tfp_broken] \
        [lsearch -exact [cellname list allcells] tfp_broken]
    rp::assemble tfp_next {
        rp::place sw tfp_sw 0 0
    }
    lappend ::floortest::result [rp::assembled tfp_next]
} -result {1 {body failed} 0 -1 1}

# ---------------------------------------------------------------------------
# Writing
# ---------------------------------------------------------------------------

test floorplan-write {the assembly's and its children's .mag, its GDS, no SPICE} -setup {
    file delete -force [file join $::floortest::out written]
} -body {
    rp::assemble tfp_written {
        rp::place sw tfp_sw 0 0
        rp::place cap tfp_cap 6 0
        rp::paint m1 -3000 -3000 -2000 -2000
        rp::port OUT m1 -3000 -3000 -2000 -2000
    }
    set dir [file join $::floortest::out written]
    list [rp::write tfp_written $dir] [::floortest::files $dir]
} -result {{build/tests/floorplan/written/mag/tfp_written.mag build/tests/floorplan/written/gds/tfp_written.gds} {gds/tfp_written.gds mag/tfp_cap.mag mag/tfp_sw.mag mag/tfp_written.mag}}

test floorplan-write-portless {an assembly without ports is not written} -setup {
    file delete -force [file join $::floortest::out portless]
} -body {
    rp::assemble tfp_portless {
        rp::place sw tfp_sw 0 0
    }
    set dir [file join $::floortest::out portless]
    list [::floortest::fails {rp::write tfp_portless $dir}] [file exists $dir]
} -result {{rp::write: cell tfp_portless has no ports} 0}

cleanupTests
