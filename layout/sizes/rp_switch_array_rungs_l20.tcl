# ---------------------------------------------------------------------------
# rp_switch_array_rungs_l20.tcl: longest gates, a rung between every finger
# ---------------------------------------------------------------------------

package require rajprim

rp::switch_array rp_switch_array_rungs_l20 -type nfet_01v8 -w 50 -l 20 -nf 5
rp::write rp_switch_array_rungs_l20 build/sizes layout/sizes/rp_switch_array_rungs_l20.tcl
