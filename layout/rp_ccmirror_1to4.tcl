# ---------------------------------------------------------------------------
# rp_ccmirror_1to4.tcl: 1:4 pfet_01v8 mirror, joined output
# ---------------------------------------------------------------------------

package require rajprim

rp::ccmirror rp_ccmirror_1to4 -type pfet_01v8 -w 2 -l 1 -units 2 -ratio 4 -outputs joined
rp::write rp_ccmirror_1to4 build layout/rp_ccmirror_1to4.tcl
