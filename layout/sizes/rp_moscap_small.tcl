# ---------------------------------------------------------------------------
# rp_moscap_small.tcl: MOS capacitor, two rows of three gates
# ---------------------------------------------------------------------------

package require rajprim

rp::moscap rp_moscap_small -w 2 -l 1 -nf 3 -rows 2
rp::write rp_moscap_small build/sizes layout/sizes/rp_moscap_small.tcl
