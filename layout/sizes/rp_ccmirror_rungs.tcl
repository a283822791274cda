# ---------------------------------------------------------------------------
# rp_ccmirror_rungs.tcl: wide pfet mirror with tap rungs on S
# ---------------------------------------------------------------------------

package require rajprim

rp::ccmirror rp_ccmirror_rungs -type pfet_01v8 -w 40 -l 1 -units 4 -ratio 4
rp::write rp_ccmirror_rungs build/sizes layout/sizes/rp_ccmirror_rungs.tcl
