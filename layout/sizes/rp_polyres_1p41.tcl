# ---------------------------------------------------------------------------
# rp_polyres_1p41.tcl: res_high_po 1.41 um wide, three segments
# ---------------------------------------------------------------------------

package require rajprim

rp::polyres rp_polyres_1p41 -w 1.41 -l 3 -segments 3
rp::write rp_polyres_1p41 build/sizes layout/sizes/rp_polyres_1p41.tcl
