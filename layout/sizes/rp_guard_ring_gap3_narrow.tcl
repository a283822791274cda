# ---------------------------------------------------------------------------
# rp_guard_ring_gap3_narrow.tcl: narrowest ring with gaps on three layers
# ---------------------------------------------------------------------------

package require rajprim

rp::guard_ring rp_guard_ring_gap3_narrow -inner_w 20 -inner_h 20 -width 1.6 \
    -gaps {{left 6 1.0 m2} {top 12 2.0 m3} {right 14 2.0 m4}}
rp::write rp_guard_ring_gap3_narrow build/sizes layout/sizes/rp_guard_ring_gap3_narrow.tcl
