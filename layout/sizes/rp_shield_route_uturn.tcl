# ---------------------------------------------------------------------------
# rp_shield_route_uturn.tcl: tightest U-turn of two shields
# ---------------------------------------------------------------------------

package require rajprim

rp::shield_route rp_shield_route_uturn -path {0 0 20 0 20 2.18 0 2.18} -ends {m2 m2}
rp::write rp_shield_route_uturn build/sizes layout/sizes/rp_shield_route_uturn.tcl
