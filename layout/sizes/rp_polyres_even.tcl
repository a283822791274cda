# ---------------------------------------------------------------------------
# rp_polyres_even.tcl: res_high_po with an even segment count
# ---------------------------------------------------------------------------

package require rajprim

rp::polyres rp_polyres_even -w 0.69 -l 1.2 -segments 2
rp::write rp_polyres_even build/sizes layout/sizes/rp_polyres_even.tcl
