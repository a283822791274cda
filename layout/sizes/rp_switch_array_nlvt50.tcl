# ---------------------------------------------------------------------------
# rp_switch_array_nlvt50.tcl: lvt nfet switch of the widest fingers
# ---------------------------------------------------------------------------

package require rajprim

rp::switch_array rp_switch_array_nlvt50 -type nfet_01v8_lvt -w 50 -l 0.15 -nf 2
rp::write rp_switch_array_nlvt50 build/sizes layout/sizes/rp_switch_array_nlvt50.tcl
