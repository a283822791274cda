# ---------------------------------------------------------------------------
# rp_pair_cc2_least.tcl: two-row pair of the least fingers
# ---------------------------------------------------------------------------

package require rajprim

rp::pair rp_pair_cc2_least -type nfet_01v8_lvt -w 1.39 -l 0.5 -nf 4 -style cc2
rp::write rp_pair_cc2_least build/sizes layout/sizes/rp_pair_cc2_least.tcl
