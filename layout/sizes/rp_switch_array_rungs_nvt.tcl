# ---------------------------------------------------------------------------
# rp_switch_array_rungs_nvt.tcl: wide nvt row gated from the top, with rungs
# ---------------------------------------------------------------------------

package require rajprim

rp::switch_array rp_switch_array_rungs_nvt -type nfet_03v3_nvt -w 50 -l 0.9 -nf 40 -gate top
rp::write rp_switch_array_rungs_nvt build/sizes layout/sizes/rp_switch_array_rungs_nvt.tcl
