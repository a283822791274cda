# ---------------------------------------------------------------------------
# rp_pair_nvt.tcl: native nfet pair
# ---------------------------------------------------------------------------

package require rajprim

rp::pair rp_pair_nvt -type nfet_03v3_nvt -w 2 -l 0.5 -nf 2
rp::write rp_pair_nvt build/sizes layout/sizes/rp_pair_nvt.tcl
