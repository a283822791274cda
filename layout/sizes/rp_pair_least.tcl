# ---------------------------------------------------------------------------
# rp_pair_least.tcl: pair of the least fingers, ABBA
# ---------------------------------------------------------------------------

package require rajprim

rp::pair rp_pair_least -type nfet_01v8_lvt -w 1.24 -l 0.5 -nf 2
rp::write rp_pair_least build/sizes layout/sizes/rp_pair_least.tcl
