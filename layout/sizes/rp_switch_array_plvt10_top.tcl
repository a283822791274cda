# ---------------------------------------------------------------------------
# rp_switch_array_plvt10_top.tcl: lvt pfet switch, 10 um fingers, gate on top
# ---------------------------------------------------------------------------

package require rajprim

rp::switch_array rp_switch_array_plvt10_top -type pfet_01v8_lvt -w 10 -l 0.35 -nf 3 -gate top
rp::write rp_switch_array_plvt10_top build/sizes layout/sizes/rp_switch_array_plvt10_top.tcl
