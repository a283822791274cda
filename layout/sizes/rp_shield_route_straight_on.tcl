# ---------------------------------------------------------------------------
# rp_shield_route_straight_on.tcl: route with a point where it runs straight on
# ---------------------------------------------------------------------------

package require rajprim

rp::shield_route rp_shield_route_straight_on -path {0 0 10 0 11 0 30 0}
rp::write rp_shield_route_straight_on build/sizes layout/sizes/rp_shield_route_straight_on.tcl
