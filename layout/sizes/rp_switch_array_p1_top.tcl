# ---------------------------------------------------------------------------
# rp_switch_array_p1_top.tcl: one pfet finger gated from the top
# ---------------------------------------------------------------------------

package require rajprim

rp::switch_array rp_switch_array_p1_top -type pfet_01v8 -w 1 -l 0.15 -nf 1 -gate top
rp::write rp_switch_array_p1_top build/sizes layout/sizes/rp_switch_array_p1_top.tcl
