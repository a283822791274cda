# ---------------------------------------------------------------------------
# rp_moscap_rungs.tcl: wide MOS capacitor rows with tap rungs
# ---------------------------------------------------------------------------

package require rajprim

rp::moscap rp_moscap_rungs -w 40 -l 4 -nf 20 -rows 2
rp::write rp_moscap_rungs build/sizes layout/sizes/rp_moscap_rungs.tcl
