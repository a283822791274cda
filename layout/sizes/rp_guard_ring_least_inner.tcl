# ---------------------------------------------------------------------------
# rp_guard_ring_least_inner.tcl: guard ring round the least inner box
# ---------------------------------------------------------------------------

package require rajprim

rp::guard_ring rp_guard_ring_least_inner -inner_w 1.6 -inner_h 1.6
rp::write rp_guard_ring_least_inner build/sizes layout/sizes/rp_guard_ring_least_inner.tcl
