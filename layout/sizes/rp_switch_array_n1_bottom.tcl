# ---------------------------------------------------------------------------
# rp_switch_array_n1_bottom.tcl: one nfet finger gated from the bottom
# ---------------------------------------------------------------------------

package require rajprim

rp::switch_array rp_switch_array_n1_bottom -type nfet_01v8 -w 1 -l 0.15 -nf 1 -gate bottom
rp::write rp_switch_array_n1_bottom build/sizes layout/sizes/rp_switch_array_n1_bottom.tcl
