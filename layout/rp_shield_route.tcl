# ---------------------------------------------------------------------------
# rp_shield_route.tcl: shielded VN route, 40 um then 20 um
# ---------------------------------------------------------------------------

package require rajprim

rp::shield_route rp_shield_route -path {0 0 40 0 40 20} -width 0.5 -shield 0.5 \
    -ends {m1 m4}
rp::write rp_shield_route build layout/rp_shield_route.tcl
