# ---------------------------------------------------------------------------
# rp_pair_cc2_shared.tcl: two-row lvt pair with a shared gate
# ---------------------------------------------------------------------------

package require rajprim

rp::pair rp_pair_cc2_shared -type nfet_01v8_lvt -w 2 -l 0.5 -nf 4 -style cc2 -gate shared
rp::write rp_pair_cc2_shared build/sizes layout/sizes/rp_pair_cc2_shared.tcl
