# ---------------------------------------------------------------------------
# rp_shield_route_capped_bend.tcl: shortest met3 end segment before a bend
# ---------------------------------------------------------------------------

package require rajprim

rp::shield_route rp_shield_route_capped_bend -path {0 0 2.24 0 2.24 20} -ends {m3 m2}
rp::write rp_shield_route_capped_bend build/sizes layout/sizes/rp_shield_route_capped_bend.tcl
