# ---------------------------------------------------------------------------
# rp_pair_p.tcl: matched pfet_01v8_lvt pair, 2 x 2 um each, ABBA
# ---------------------------------------------------------------------------

package require rajprim

rp::pair rp_pair_p -type pfet_01v8_lvt -w 2 -nf 2 -l 0.35
rp::write rp_pair_p build layout/rp_pair_p.tcl
