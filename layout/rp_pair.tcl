# ---------------------------------------------------------------------------
# rp_pair.tcl: matched nfet_01v8_lvt pair, 2 x 2 um each, ABBA
# ---------------------------------------------------------------------------

package require rajprim

rp::pair rp_pair -type nfet_01v8_lvt -w 2 -nf 2 -l 0.5
rp::write rp_pair build layout/rp_pair.tcl
