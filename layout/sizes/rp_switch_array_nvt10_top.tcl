# ---------------------------------------------------------------------------
# rp_switch_array_nvt10_top.tcl: native nfet, 10 um fingers, gate on top
# ---------------------------------------------------------------------------

package require rajprim

rp::switch_array rp_switch_array_nvt10_top -type nfet_03v3_nvt -w 10 -l 0.9 -nf 3 -gate top
rp::write rp_switch_array_nvt10_top build/sizes layout/sizes/rp_switch_array_nvt10_top.tcl
