# ---------------------------------------------------------------------------
# geometry.test: guard ring closure, declared gaps, ring connectivity
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
package require rajprim

set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

# Holes per layer of a ring round the 20 um box, in um
proc holes {cell layers} {
    set boxes [rp::geom::boxes $cell]
    set out {}
    foreach layer $layers {
        set found {}
        if {[dict exists $boxes $layer]} {
            foreach hole [rp::geom::ringHoles [dict get $boxes $layer] 0 0 20000 20000 1700] {
                lassign $hole side a b
                lappend found [list $side [expr {$a / 1000.0}] [expr {$b / 1000.0}]]
            }
        } else {
            set found missing
        }
        lappend out $layer $found
    }
    return $out
}

# ---------------------------------------------------------------------------
# Coverage along a line
# ---------------------------------------------------------------------------

test geometry-uncovered-order {boxes in either order give the same holes} -body {
    set a {{0 0 10 10} {20 0 30 10}}
    set b [lreverse $a]
    list [rp::geom::uncovered $a x 5 0 30] [rp::geom::uncovered $b x 5 0 30]
} -result {{{10 20}} {{10 20}}}

test geometry-uncovered-abutting {abutting boxes leave no hole} -body {
    rp::geom::uncovered {{10 0 20 10} {0 0 10 10}} x 5 0 20
} -result {}

test geometry-uncovered-ends {holes at both ends of the line} -body {
    rp::geom::uncovered {{5 0 15 10}} x 5 0 20
} -result {{0 5} {15 20}}

test geometry-cif-missing {reading a missing CIF file fails} -body {
    catch {rp::geom::readCif build/tests/nosuch.cif x} message
    string match {couldn't open*} $message
} -result 1

test geometry-cif-garbled {a garbled CIF statement fails} -setup {
    set file build/tests/garbled.cif
    set out [open $file w]
    puts $out "DS 1 1 20;\n9 x;\nL MET1;\nB 10 10 0 0;\nQ 1 2 3;\nDF;\nC 1;\nEnd"
    close $out
} -body {
    catch {rp::geom::readCif $file x} message
    set message
} -result {rp::geom: cannot read 'Q 1 2 3' in build/tests/garbled.cif}

test geometry-cif-empty {an empty CIF file holds no cell} -setup {
    close [open build/tests/empty.cif w]
} -body {
    catch {rp::geom::readCif build/tests/empty.cif x} message
    set message
} -result {rp::geom: build/tests/empty.cif holds no symbol named x}

# ---------------------------------------------------------------------------
# Rings
# ---------------------------------------------------------------------------

test geometry-ring-closed {tap, li and met1 closed all round; one met2 gap} -body {
    rp::guard_ring tr1 -gaps {{bottom 10 1.0 m2}}
    holes tr1 {TAP LI MET1 MET2 MET3 MET4 MET5}
} -result {TAP {} LI {} MET1 {} MET2 {{bottom 9.5 10.5}} MET3 {} MET4 {} MET5 {}}

test geometry-ring-cut {a ring with a 1 um piece cut from its low layers} -body {
    rp::guard_ring tr2
    load tr2 -silent
    foreach layer {psubdiff psc li mcon m1} {
        rp::erase $layer 20700 5000 21700 6000
    }
    holes tr2 {TAP LI MET1}
} -result {TAP {{right 5.0 6.0}} LI {{right 5.0 6.0}} MET1 {{right 5.0 6.0}}}

test geometry-ring-gaps {each declared gap on its layer, no other} -body {
    rp::guard_ring tr3 -gaps {
        {left   6  1.0 m2}
        {top    12 2.0 m3}
        {right  14 2.0 m4}
        {bottom 10 5.0 {m4 m5}}
    }
    holes tr3 {MET1 MET2 MET3 MET4 MET5}
} -result {MET1 {} MET2 {{left 5.5 6.5}} MET3 {{top 11.0 13.0}} MET4 {{bottom 7.5 12.5} {right 13.0 15.0}} MET5 {{bottom 7.5 12.5}}}

test geometry-ring-vias-in-gap {no via lands in a gap on either of its metals} -body {
    rp::guard_ring tr4 -gaps {{left 6 1.0 m3}}
    set boxes [rp::geom::boxes tr4]
    set inside {}
    foreach layer {VIA2 VIA3} {
        foreach b [dict get $boxes $layer] {
            lassign $b x0 y0 x1 y1
            if {$x1 <= 0 && $y1 > 5500 && $y0 < 6500} {
                lappend inside $layer
            }
        }
    }
    set inside
} -result {}

# ---------------------------------------------------------------------------
# Ring connectivity
# ---------------------------------------------------------------------------
#
# signoff's lvs refuses a schematic without devices, which a guard ring
# is; these cases stand in for it on the built rings.  Magic's extraction
# must find one electrical node, the substrate, named VSS, which holds the
# met1 and the met5 label.  A met5 that is not joined shows as a second
# node.

# Names of the electrical nodes in Magic's extraction of a .mag file
proc ringNodes {mag} {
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
    exec magic -dnull -noconsole -rcfile $::magicrc $script >& [file join $dir extract.log]
    set in [open [file join $dir $cell.ext]]
    set nodes {}
    foreach line [split [read $in] \n] {
        if {[regexp {^(node|substrate) "([^"]+)"} $line -> kind name]} {
            lappend nodes $name
        }
    }
    close $in
    return $nodes
}

# every ring with a committed netlist, in cells/ or cells/sizes/
set rings [lsort [glob -nocomplain cells/rp_guard_ring*.spice cells/sizes/rp_guard_ring*.spice]]
if {![llength $rings]} {
    error "no guard ring netlist in cells/ or cells/sizes/"
}
foreach netlist $rings {
    set cell [file rootname [file tail $netlist]]
    set folder [expr {[file tail [file dirname $netlist]] eq "sizes" ? "build/sizes/mag" : "build/mag"}]
    test geometry-connected-$cell "the built $cell extracts as one node, VSS" -body {
        ringNodes [file join $folder $cell.mag]
    } -result VSS
}

test geometry-connected-m5-gap {a met5 gap on the bottom side, where the met5 label goes} -body {
    rp::guard_ring tr6 -gaps {{bottom 10 4.8 {m4 m5}}}
    lassign [rp::write tr6 build/tests/m5gap] mag
    ringNodes $mag
} -result VSS

test geometry-connected-broken {a met5 label on a piece not joined to the ring} -body {
    rp::generate test tr5 {
        rp::tapRing p 0 0 20000 20000 1700
        rp::paint m5 0 -1700 20000 0
        rp::port VSS m1 0 -1700 20000 0
        rp::port VSS m5 0 -1700 20000 0
    }
    lassign [rp::write tr5 build/tests/broken] mag
    llength [ringNodes $mag]
} -result 2

cleanupTests
