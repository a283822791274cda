# ---------------------------------------------------------------------------
# rp_switch_array_nvt.tcl: native 3.3 V nfet follower, 10/0.9 um
# ---------------------------------------------------------------------------

package require rajprim

rp::switch_array rp_switch_array_nvt -type nfet_03v3_nvt -w 5 -l 0.9 -nf 2
rp::write rp_switch_array_nvt build layout/rp_switch_array_nvt.tcl
