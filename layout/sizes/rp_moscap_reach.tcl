# ---------------------------------------------------------------------------
# rp_moscap_reach.tcl: widest MOS capacitor fingers drawn without rungs
# ---------------------------------------------------------------------------

package require rajprim

rp::moscap rp_moscap_reach -w 27.89 -l 4 -nf 8 -rows 2
rp::write rp_moscap_reach build/sizes layout/sizes/rp_moscap_reach.tcl
