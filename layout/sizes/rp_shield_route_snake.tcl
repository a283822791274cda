# ---------------------------------------------------------------------------
# rp_shield_route_snake.tcl: route doubling back twice, met4 to met1
# ---------------------------------------------------------------------------

package require rajprim

rp::shield_route rp_shield_route_snake -path {0 0 15 0 15 15 0 15 0 30} -ends {m4 m1}
rp::write rp_shield_route_snake build/sizes layout/sizes/rp_shield_route_snake.tcl
