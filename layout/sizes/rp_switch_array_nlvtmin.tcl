# ---------------------------------------------------------------------------
# rp_switch_array_nlvtmin.tcl: lvt nfet switch of the least fingers
# ---------------------------------------------------------------------------

package require rajprim

rp::switch_array rp_switch_array_nlvtmin -type nfet_01v8_lvt -w 0.78 -l 0.15 -nf 2
rp::write rp_switch_array_nlvtmin build/sizes layout/sizes/rp_switch_array_nlvtmin.tcl
