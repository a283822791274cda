# ---------------------------------------------------------------------------
# rp_switch_array_pmin_top.tcl: pfet switch, least fingers, gate on top
# ---------------------------------------------------------------------------

package require rajprim

rp::switch_array rp_switch_array_pmin_top -type pfet_01v8 -w 0.78 -l 0.15 -nf 3 -gate top
rp::write rp_switch_array_pmin_top build/sizes layout/sizes/rp_switch_array_pmin_top.tcl
