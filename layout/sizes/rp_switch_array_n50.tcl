# ---------------------------------------------------------------------------
# rp_switch_array_n50.tcl: nfet switch of the widest fingers
# ---------------------------------------------------------------------------

package require rajprim

rp::switch_array rp_switch_array_n50 -type nfet_01v8 -w 50 -l 0.15 -nf 8
rp::write rp_switch_array_n50 build/sizes layout/sizes/rp_switch_array_n50.tcl
