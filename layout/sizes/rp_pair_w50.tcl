# ---------------------------------------------------------------------------
# rp_pair_w50.tcl: pair of the widest fingers
# ---------------------------------------------------------------------------

package require rajprim

rp::pair rp_pair_w50 -type nfet_01v8_lvt -w 50 -l 0.5 -nf 2
rp::write rp_pair_w50 build/sizes layout/sizes/rp_pair_w50.tcl
