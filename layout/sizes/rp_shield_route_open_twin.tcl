# ---------------------------------------------------------------------------
# rp_shield_route_open_twin.tcl: open end 4.22 um from its bend, default widths
# ---------------------------------------------------------------------------

package require rajprim

rp::shield_route rp_shield_route_open_twin \
    -path {0 0 0 -1.445 24.865 -1.445 24.865 -5.665} -ends {m1 m2}
rp::write rp_shield_route_open_twin build/sizes layout/sizes/rp_shield_route_open_twin.tcl
