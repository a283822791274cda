# ---------------------------------------------------------------------------
# rp_switch_array_plvtmin.tcl: lvt pfet switch of the least fingers
# ---------------------------------------------------------------------------

package require rajprim

rp::switch_array rp_switch_array_plvtmin -type pfet_01v8_lvt -w 0.78 -l 0.35 -nf 2
rp::write rp_switch_array_plvtmin build/sizes layout/sizes/rp_switch_array_plvtmin.tcl
