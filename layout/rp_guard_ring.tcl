# ---------------------------------------------------------------------------
# rp_guard_ring.tcl: guard ring round a 20 um box, one met2 gap
# ---------------------------------------------------------------------------

package require rajprim

rp::guard_ring rp_guard_ring -inner_w 20 -inner_h 20 \
    -gaps {{bottom 10 1.0 m2}}
rp::write rp_guard_ring build layout/rp_guard_ring.tcl
