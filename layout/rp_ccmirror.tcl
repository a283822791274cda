# ---------------------------------------------------------------------------
# rp_ccmirror.tcl: 1:1 pfet_01v8 mirror, common centroid
# ---------------------------------------------------------------------------

package require rajprim

rp::ccmirror rp_ccmirror -type pfet_01v8 -w 2 -l 1 -units 2
rp::write rp_ccmirror build layout/rp_ccmirror.tcl
