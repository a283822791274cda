# ---------------------------------------------------------------------------
# rp_switch_array_p40.tcl: the mixer's pfet switch, 40/0.15 um
# ---------------------------------------------------------------------------

package require rajprim

rp::switch_array rp_switch_array_p40 -type pfet_01v8 -w 2.5 -l 0.15 -nf 16
rp::write rp_switch_array_p40 build layout/rp_switch_array_p40.tcl
