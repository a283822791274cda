# ---------------------------------------------------------------------------
# rp_polyres_wide.tcl: res_high_po of the greatest width, three segments
# ---------------------------------------------------------------------------

package require rajprim

rp::polyres rp_polyres_wide -w 5.73 -l 2 -segments 3
rp::write rp_polyres_wide build/sizes layout/sizes/rp_polyres_wide.tcl
