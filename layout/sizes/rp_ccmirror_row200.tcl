# ---------------------------------------------------------------------------
# rp_ccmirror_row200.tcl: pfet 1:1 mirror of 200 fingers, least width
# ---------------------------------------------------------------------------

package require rajprim

rp::ccmirror rp_ccmirror_row200 -type pfet_01v8 -w 1.24 -l 0.15 -units 50 -ratio 1
rp::write rp_ccmirror_row200 build/sizes layout/sizes/rp_ccmirror_row200.tcl
