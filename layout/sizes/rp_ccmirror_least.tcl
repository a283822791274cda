# ---------------------------------------------------------------------------
# rp_ccmirror_least.tcl: lvt nfet 1:2 mirror of the least fingers
# ---------------------------------------------------------------------------

package require rajprim

rp::ccmirror rp_ccmirror_least -type nfet_01v8_lvt -w 1.24 -l 0.15 -units 1 -ratio 2 \
    -outputs joined
rp::write rp_ccmirror_least build/sizes layout/sizes/rp_ccmirror_least.tcl
