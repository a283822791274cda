# ---------------------------------------------------------------------------
# rp_switch_array_nvt1_bottom.tcl: one native nfet finger gated from the bottom
# ---------------------------------------------------------------------------

package require rajprim

rp::switch_array rp_switch_array_nvt1_bottom -type nfet_03v3_nvt -w 1 -l 0.5 -nf 1 -gate bottom
rp::write rp_switch_array_nvt1_bottom build/sizes layout/sizes/rp_switch_array_nvt1_bottom.tcl
