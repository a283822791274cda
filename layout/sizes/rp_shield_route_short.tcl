# ---------------------------------------------------------------------------
# rp_shield_route_short.tcl: shortest straight route
# ---------------------------------------------------------------------------

package require rajprim

rp::shield_route rp_shield_route_short -path {0 0 2.4 0}
rp::write rp_shield_route_short build/sizes layout/sizes/rp_shield_route_short.tcl
