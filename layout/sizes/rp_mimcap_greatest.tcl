# ---------------------------------------------------------------------------
# rp_mimcap_greatest.tcl: MIM capacitor of the greatest plate
# ---------------------------------------------------------------------------

package require rajprim

rp::mimcap rp_mimcap_greatest -w 30 -l 30
rp::write rp_mimcap_greatest build/sizes layout/sizes/rp_mimcap_greatest.tcl
