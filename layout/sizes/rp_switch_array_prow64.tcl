# ---------------------------------------------------------------------------
# rp_switch_array_prow64.tcl: longest pfet row within latch-up reach
# ---------------------------------------------------------------------------

package require rajprim

rp::switch_array rp_switch_array_prow64 -type pfet_01v8 -w 50 -l 0.15 -nf 64
rp::write rp_switch_array_prow64 build/sizes layout/sizes/rp_switch_array_prow64.tcl
