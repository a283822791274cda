# ---------------------------------------------------------------------------
# pkgIndex.tcl: loads the rajprim layout generators
# ---------------------------------------------------------------------------

package ifneeded rajprim 0.1 [list apply {{dir} {
    foreach file {tech draw mos netlist geom switch_array guard_ring pair ccmirror dnw_nfet passives shield_route floorplan} {
        source [file join $dir $file.tcl]
    }
    package provide rajprim 0.1
}} $dir]
