# ---------------------------------------------------------------------------
# rp_guard_ring_gap3.tcl: guard ring with gaps on met2, met3 and met4
# ---------------------------------------------------------------------------

package require rajprim

rp::guard_ring rp_guard_ring_gap3 -inner_w 20 -inner_h 20 -gaps {
    {left   6  1.0 m2}
    {top    12 2.0 m3}
    {right  14 2.0 m4}
}
rp::write rp_guard_ring_gap3 build layout/rp_guard_ring_gap3.tcl
