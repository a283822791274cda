# ---------------------------------------------------------------------------
# rp_pair_pcc2.tcl: two-row pfet_01v8 pair, eight fingers each
# ---------------------------------------------------------------------------

package require rajprim

rp::pair rp_pair_pcc2 -type pfet_01v8 -w 3 -l 0.5 -nf 8 -style cc2
rp::write rp_pair_pcc2 build/sizes layout/sizes/rp_pair_pcc2.tcl
