# ---------------------------------------------------------------------------
# rp_polyres_20k.tcl: 20 kohm res_high_po bias resistor
# ---------------------------------------------------------------------------

package require rajprim

rp::polyres rp_polyres_20k -w 0.69 -l 9.5 -segments 4
rp::write rp_polyres_20k build layout/rp_polyres_20k.tcl
