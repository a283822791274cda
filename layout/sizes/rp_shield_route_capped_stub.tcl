# ---------------------------------------------------------------------------
# rp_shield_route_capped_stub.tcl: met1 end 0.3 um before a bend, inside the bands
# ---------------------------------------------------------------------------

package require rajprim

rp::shield_route rp_shield_route_capped_stub -path {0 0 0.3 0 0.3 20} -ends {m1 m2}
rp::write rp_shield_route_capped_stub build/sizes layout/sizes/rp_shield_route_capped_stub.tcl
