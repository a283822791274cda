# ---------------------------------------------------------------------------
# rp_switch_array_rungs_plvt.tcl: wide lvt pfet row with n+ tap rungs
# ---------------------------------------------------------------------------

package require rajprim

rp::switch_array rp_switch_array_rungs_plvt -type pfet_01v8_lvt -w 50 -l 0.35 -nf 100
rp::write rp_switch_array_rungs_plvt build/sizes layout/sizes/rp_switch_array_rungs_plvt.tcl
