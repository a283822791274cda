# ---------------------------------------------------------------------------
# rp_polyres_long.tcl: longest res_high_po segment
# ---------------------------------------------------------------------------

package require rajprim

rp::polyres rp_polyres_long -w 0.35 -l 200 -segments 1
rp::write rp_polyres_long build/sizes layout/sizes/rp_polyres_long.tcl
