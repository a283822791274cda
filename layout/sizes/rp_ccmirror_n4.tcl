# ---------------------------------------------------------------------------
# rp_ccmirror_n4.tcl: nfet 1:4 mirror with separate outputs
# ---------------------------------------------------------------------------

package require rajprim

rp::ccmirror rp_ccmirror_n4 -type nfet_01v8 -w 2.62 -l 0.5 -units 2 -ratio 4
rp::write rp_ccmirror_n4 build/sizes layout/sizes/rp_ccmirror_n4.tcl
