# ---------------------------------------------------------------------------
# rp_mimcap_5x7.tcl: MIM capacitor of 5 x 7 um
# ---------------------------------------------------------------------------

package require rajprim

rp::mimcap rp_mimcap_5x7 -w 5 -l 7
rp::write rp_mimcap_5x7 build/sizes layout/sizes/rp_mimcap_5x7.tcl
