# ---------------------------------------------------------------------------
# rp_switch_array_n10.tcl: nfet switch of 10 um fingers
# ---------------------------------------------------------------------------

package require rajprim

rp::switch_array rp_switch_array_n10 -type nfet_01v8 -w 10 -l 0.15 -nf 8
rp::write rp_switch_array_n10 build/sizes layout/sizes/rp_switch_array_n10.tcl
