# ---------------------------------------------------------------------------
# rp_moscap_w50.tcl: MOS capacitor, one 50 um finger
# ---------------------------------------------------------------------------

package require rajprim

rp::moscap rp_moscap_w50 -w 50 -l 4 -nf 1 -rows 1
rp::write rp_moscap_w50 build/sizes layout/sizes/rp_moscap_w50.tcl
