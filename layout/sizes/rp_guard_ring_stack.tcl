# ---------------------------------------------------------------------------
# rp_guard_ring_stack.tcl: one gap through met2 to met5
# ---------------------------------------------------------------------------

package require rajprim

rp::guard_ring rp_guard_ring_stack -inner_w 20 -inner_h 20 -width 1.7 \
    -gaps {{right 17.6 4.8 {m2 m3 m4 m5}}}
rp::write rp_guard_ring_stack build/sizes layout/sizes/rp_guard_ring_stack.tcl
