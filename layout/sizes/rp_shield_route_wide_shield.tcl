# ---------------------------------------------------------------------------
# rp_shield_route_wide_shield.tcl: shields just over 3 um, wide spacing
# ---------------------------------------------------------------------------

package require rajprim

rp::shield_route rp_shield_route_wide_shield -path {0 0 20 0} -width 0.5 -shield 3.01
rp::write rp_shield_route_wide_shield build/sizes layout/sizes/rp_shield_route_wide_shield.tcl
