# ---------------------------------------------------------------------------
# rp_switch_array_plvt40.tcl: lvt pfet switch, 40/0.35 um
# ---------------------------------------------------------------------------

package require rajprim

rp::switch_array rp_switch_array_plvt40 -type pfet_01v8_lvt -w 2.5 -l 0.35 -nf 16
rp::write rp_switch_array_plvt40 build layout/rp_switch_array_plvt40.tcl
