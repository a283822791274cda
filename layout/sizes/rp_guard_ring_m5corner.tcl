# ---------------------------------------------------------------------------
# rp_guard_ring_m5corner.tcl: met5 gaps on both sides of a corner
# ---------------------------------------------------------------------------

package require rajprim

rp::guard_ring rp_guard_ring_m5corner -inner_w 20 -inner_h 20 -width 1.7 \
    -gaps {{left 2.4 4.8 m5} {bottom 3.06 4.8 m5}}
rp::write rp_guard_ring_m5corner build/sizes layout/sizes/rp_guard_ring_m5corner.tcl
