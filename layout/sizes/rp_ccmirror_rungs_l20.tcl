# ---------------------------------------------------------------------------
# rp_ccmirror_rungs_l20.tcl: longest gates of a mirror, rungs through drains
# ---------------------------------------------------------------------------

package require rajprim

rp::ccmirror rp_ccmirror_rungs_l20 -type nfet_01v8 -w 50 -l 20 -units 2 -ratio 1
rp::write rp_ccmirror_rungs_l20 build/sizes layout/sizes/rp_ccmirror_rungs_l20.tcl
