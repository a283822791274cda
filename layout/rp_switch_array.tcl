# ---------------------------------------------------------------------------
# rp_switch_array.tcl: the mixer's nfet switch, 20/0.15 um
# ---------------------------------------------------------------------------

package require rajprim

rp::switch_array rp_switch_array -type nfet_01v8 -w 2.5 -l 0.15 -nf 8
rp::write rp_switch_array build layout/rp_switch_array.tcl
