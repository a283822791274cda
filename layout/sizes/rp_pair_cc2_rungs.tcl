# ---------------------------------------------------------------------------
# rp_pair_cc2_rungs.tcl: wide two-row pfet pair with tap rungs
# ---------------------------------------------------------------------------

package require rajprim

rp::pair rp_pair_cc2_rungs -type pfet_01v8 -w 45 -l 2 -nf 16 -style cc2
rp::write rp_pair_cc2_rungs build/sizes layout/sizes/rp_pair_cc2_rungs.tcl
