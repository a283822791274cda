# ---------------------------------------------------------------------------
# rp_mimcap_1p.tcl: 1 pF MIM capacitor, met3 to capm
# ---------------------------------------------------------------------------

package require rajprim

rp::mimcap rp_mimcap_1p -w 22.2 -l 22.2
rp::write rp_mimcap_1p build layout/rp_mimcap_1p.tcl
