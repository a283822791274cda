# ---------------------------------------------------------------------------
# rp_ccmirror_1to16.tcl: pfet mirror at the greatest ratio, joined
# ---------------------------------------------------------------------------

package require rajprim

rp::ccmirror rp_ccmirror_1to16 -type pfet_01v8 -w 2 -l 1 -units 1 -ratio 16 -outputs joined
rp::write rp_ccmirror_1to16 build/sizes layout/sizes/rp_ccmirror_1to16.tcl
