# ---------------------------------------------------------------------------
# rp_moscap_reach.tcl: MOS capacitor of the widest fingers in reach
# ---------------------------------------------------------------------------

package require rajprim

rp::moscap rp_moscap_reach -w 28.49 -l 4 -nf 8 -rows 2
rp::write rp_moscap_reach build/sizes layout/sizes/rp_moscap_reach.tcl
