# ---------------------------------------------------------------------------
# rp_polyres_least.tcl: shortest res_high_po of the least width
# ---------------------------------------------------------------------------

package require rajprim

rp::polyres rp_polyres_least -w 0.35 -l 0.51 -segments 1
rp::write rp_polyres_least build/sizes layout/sizes/rp_polyres_least.tcl
