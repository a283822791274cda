# ---------------------------------------------------------------------------
# rp_shield_route_open.tcl: wide net open at both ends on met2
# ---------------------------------------------------------------------------

package require rajprim

rp::shield_route rp_shield_route_open -path {0 0 0 20 -15 20} -width 3.02 -ends {m2 m2}
rp::write rp_shield_route_open build/sizes layout/sizes/rp_shield_route_open.tcl
