# ---------------------------------------------------------------------------
# rp_dnw_nfet_w50.tcl: isolated nfet of the widest fingers
# ---------------------------------------------------------------------------

package require rajprim

rp::dnw_nfet rp_dnw_nfet_w50 -type nfet_01v8 -w 50 -l 0.15 -nf 2
rp::write rp_dnw_nfet_w50 build/sizes layout/sizes/rp_dnw_nfet_w50.tcl
