# ---------------------------------------------------------------------------
# rp_shield_route_narrow.tcl: narrowest net and shields, three bends
# ---------------------------------------------------------------------------

package require rajprim

rp::shield_route rp_shield_route_narrow -path {0 0 10 0 10 10 20 10 20 -5} -width 0.14 \
    -shield 0.37 -ends {m3 m2}
rp::write rp_shield_route_narrow build/sizes layout/sizes/rp_shield_route_narrow.tcl
