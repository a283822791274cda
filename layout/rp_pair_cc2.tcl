# ---------------------------------------------------------------------------
# rp_pair_cc2.tcl: two-row common-centroid nfet_01v8_lvt pair
# ---------------------------------------------------------------------------

package require rajprim

rp::pair rp_pair_cc2 -type nfet_01v8_lvt -w 2 -nf 4 -l 0.5 -style cc2
rp::write rp_pair_cc2 build layout/rp_pair_cc2.tcl
