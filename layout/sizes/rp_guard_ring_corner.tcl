# ---------------------------------------------------------------------------
# rp_guard_ring_corner.tcl: met3 gaps meeting at a corner
# ---------------------------------------------------------------------------

package require rajprim

rp::guard_ring rp_guard_ring_corner -inner_w 20 -inner_h 20 -width 1.7 \
    -gaps {{left 0.45 0.9 m3} {bottom 0.45 0.9 m3}}
rp::write rp_guard_ring_corner build/sizes layout/sizes/rp_guard_ring_corner.tcl
