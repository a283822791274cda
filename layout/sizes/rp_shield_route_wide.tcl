# ---------------------------------------------------------------------------
# rp_shield_route_wide.tcl: net just over 3 um, wide spacing
# ---------------------------------------------------------------------------

package require rajprim

rp::shield_route rp_shield_route_wide -path {0 0 20 0} -width 3.01 -shield 0.5
rp::write rp_shield_route_wide build/sizes layout/sizes/rp_shield_route_wide.tcl
