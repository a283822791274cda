# ---------------------------------------------------------------------------
# rp_shield_route_open_first.tcl: shortest open first segment before a bend
# ---------------------------------------------------------------------------

package require rajprim

rp::shield_route rp_shield_route_open_first -path {0 -0.89 0 0 20 0} -ends {m2 m1}
rp::write rp_shield_route_open_first build/sizes layout/sizes/rp_shield_route_open_first.tcl
