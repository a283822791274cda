# ---------------------------------------------------------------------------
# rp_switch_array_nvtmin.tcl: native nfet of the least fingers and length
# ---------------------------------------------------------------------------

package require rajprim

rp::switch_array rp_switch_array_nvtmin -type nfet_03v3_nvt -w 0.78 -l 0.5 -nf 8
rp::write rp_switch_array_nvtmin build/sizes layout/sizes/rp_switch_array_nvtmin.tcl
