# ---------------------------------------------------------------------------
# rp_pair_rungs.tcl: wide ABBA pair with tap rungs on S
# ---------------------------------------------------------------------------

package require rajprim

rp::pair rp_pair_rungs -type nfet_01v8_lvt -w 50 -l 0.5 -nf 40 -style abba
rp::write rp_pair_rungs build/sizes layout/sizes/rp_pair_rungs.tcl
