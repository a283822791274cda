# ---------------------------------------------------------------------------
# rp_switch_array_w10.tcl: nfet switch of 10 um fingers, 40/0.15 um
# ---------------------------------------------------------------------------

package require rajprim

rp::switch_array rp_switch_array_w10 -type nfet_01v8 -w 10 -l 0.15 -nf 4 -gate both
rp::write rp_switch_array_w10 build layout/rp_switch_array_w10.tcl
