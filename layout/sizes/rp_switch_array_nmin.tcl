# ---------------------------------------------------------------------------
# rp_switch_array_nmin.tcl: nfet switch of the least fingers
# ---------------------------------------------------------------------------

package require rajprim

rp::switch_array rp_switch_array_nmin -type nfet_01v8 -w 0.78 -l 0.15 -nf 8
rp::write rp_switch_array_nmin build/sizes layout/sizes/rp_switch_array_nmin.tcl
