# ---------------------------------------------------------------------------
# rp_switch_array_plvt50.tcl: lvt pfet switch of the widest fingers
# ---------------------------------------------------------------------------

package require rajprim

rp::switch_array rp_switch_array_plvt50 -type pfet_01v8_lvt -w 50 -l 0.35 -nf 2
rp::write rp_switch_array_plvt50 build/sizes layout/sizes/rp_switch_array_plvt50.tcl
