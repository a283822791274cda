# ---------------------------------------------------------------------------
# rp_shield_route_open_last.tcl: shortest open last segment after a bend
# ---------------------------------------------------------------------------

package require rajprim

rp::shield_route rp_shield_route_open_last -path {0 0 20 0 20 -0.89} -ends {m1 m2}
rp::write rp_shield_route_open_last build/sizes layout/sizes/rp_shield_route_open_last.tcl
