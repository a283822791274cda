# ---------------------------------------------------------------------------
# rp_switch_array_rungs_n.tcl: wide nfet row with p+ tap rungs
# ---------------------------------------------------------------------------

package require rajprim

rp::switch_array rp_switch_array_rungs_n -type nfet_01v8 -w 33.57 -l 4.635 -nf 42
rp::write rp_switch_array_rungs_n build/sizes layout/sizes/rp_switch_array_rungs_n.tcl
