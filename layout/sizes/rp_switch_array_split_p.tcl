# ---------------------------------------------------------------------------
# rp_switch_array_split_p.tcl: pfet switch at the first wide finger, 6.15 um
# ---------------------------------------------------------------------------

package require rajprim

rp::switch_array rp_switch_array_split_p -type pfet_01v8 -w 6.15 -l 0.15 -nf 8
rp::write rp_switch_array_split_p build/sizes layout/sizes/rp_switch_array_split_p.tcl
