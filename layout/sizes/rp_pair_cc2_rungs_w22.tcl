# ---------------------------------------------------------------------------
# rp_pair_cc2_rungs_w22.tcl: two-row pair whose rows need rungs together
# ---------------------------------------------------------------------------

package require rajprim

rp::pair rp_pair_cc2_rungs_w22 -type nfet_01v8_lvt -w 22.82 -l 5.925 -nf 28 -style cc2
rp::write rp_pair_cc2_rungs_w22 build/sizes layout/sizes/rp_pair_cc2_rungs_w22.tcl
