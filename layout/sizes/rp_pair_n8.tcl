# ---------------------------------------------------------------------------
# rp_pair_n8.tcl: nfet_01v8 pair, eight fingers each, L 1 um
# ---------------------------------------------------------------------------

package require rajprim

rp::pair rp_pair_n8 -type nfet_01v8 -w 2 -l 1 -nf 8
rp::write rp_pair_n8 build/sizes layout/sizes/rp_pair_n8.tcl
