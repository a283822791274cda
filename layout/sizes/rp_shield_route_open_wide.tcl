# ---------------------------------------------------------------------------
# rp_shield_route_open_wide.tcl: shortest open end of a wide net and shield
# ---------------------------------------------------------------------------

package require rajprim

rp::shield_route rp_shield_route_open_wide \
    -path {0 0 0 -1.445 24.865 -1.445 24.865 -7.615} -width 0.72 -shield 5.53 -ends {m1 m2}
rp::write rp_shield_route_open_wide build/sizes layout/sizes/rp_shield_route_open_wide.tcl
