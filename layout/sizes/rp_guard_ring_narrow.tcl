# ---------------------------------------------------------------------------
# rp_guard_ring_narrow.tcl: narrowest guard ring, no gap
# ---------------------------------------------------------------------------

package require rajprim

rp::guard_ring rp_guard_ring_narrow -inner_w 20 -inner_h 20 -width 1.6
rp::write rp_guard_ring_narrow build/sizes layout/sizes/rp_guard_ring_narrow.tcl
