# ---------------------------------------------------------------------------
# rp_guard_ring_gapmin.tcl: two least met2 gaps at least spacing
# ---------------------------------------------------------------------------

package require rajprim

rp::guard_ring rp_guard_ring_gapmin -inner_w 20 -inner_h 20 -width 1.7 \
    -gaps {{bottom 10 0.42 m2} {bottom 10.74 0.42 m2}}
rp::write rp_guard_ring_gapmin build/sizes layout/sizes/rp_guard_ring_gapmin.tcl
