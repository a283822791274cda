# ---------------------------------------------------------------------------
# rp_switch_array_nvtrow23.tcl: longest native nfet row within latch-up reach
# ---------------------------------------------------------------------------

package require rajprim

rp::switch_array rp_switch_array_nvtrow23 -type nfet_03v3_nvt -w 50 -l 0.9 -nf 23
rp::write rp_switch_array_nvtrow23 build/sizes layout/sizes/rp_switch_array_nvtrow23.tcl
