# ---------------------------------------------------------------------------
# rp_shield_route_back.tcl: route passing closest to its capped end
# ---------------------------------------------------------------------------

package require rajprim

rp::shield_route rp_shield_route_back -path {0 0 20 0 20 2.24 -5 2.24} -ends {m3 m1}
rp::write rp_shield_route_back build/sizes layout/sizes/rp_shield_route_back.tcl
