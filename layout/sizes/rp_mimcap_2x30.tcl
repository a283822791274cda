# ---------------------------------------------------------------------------
# rp_mimcap_2x30.tcl: MIM capacitor, least width and greatest length
# ---------------------------------------------------------------------------

package require rajprim

rp::mimcap rp_mimcap_2x30 -w 2 -l 30
rp::write rp_mimcap_2x30 build/sizes layout/sizes/rp_mimcap_2x30.tcl
