# ---------------------------------------------------------------------------
# rp_mimcap_least.tcl: MIM capacitor of the least plate
# ---------------------------------------------------------------------------

package require rajprim

rp::mimcap rp_mimcap_least -w 2 -l 2
rp::write rp_mimcap_least build/sizes layout/sizes/rp_mimcap_least.tcl
