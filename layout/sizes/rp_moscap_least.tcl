# ---------------------------------------------------------------------------
# rp_moscap_least.tcl: MOS capacitor of one least gate
# ---------------------------------------------------------------------------

package require rajprim

rp::moscap rp_moscap_least -w 0.42 -l 0.15 -nf 1 -rows 1
rp::write rp_moscap_least build/sizes layout/sizes/rp_moscap_least.tcl
