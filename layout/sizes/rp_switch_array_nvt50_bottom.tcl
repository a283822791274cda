# ---------------------------------------------------------------------------
# rp_switch_array_nvt50_bottom.tcl: native nfet, widest fingers, gate at the bottom
# ---------------------------------------------------------------------------

package require rajprim

rp::switch_array rp_switch_array_nvt50_bottom -type nfet_03v3_nvt -w 50 -l 0.5 -nf 2 \
    -gate bottom
rp::write rp_switch_array_nvt50_bottom build/sizes layout/sizes/rp_switch_array_nvt50_bottom.tcl
