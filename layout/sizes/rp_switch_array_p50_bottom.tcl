# ---------------------------------------------------------------------------
# rp_switch_array_p50_bottom.tcl: pfet switch, widest fingers, gate at the bottom
# ---------------------------------------------------------------------------

package require rajprim

rp::switch_array rp_switch_array_p50_bottom -type pfet_01v8 -w 50 -l 0.15 -nf 2 -gate bottom
rp::write rp_switch_array_p50_bottom build/sizes layout/sizes/rp_switch_array_p50_bottom.tcl
