# ---------------------------------------------------------------------------
# rp_dnw_nfet_w10_top.tcl: isolated nfet, 10 um fingers, gate on top
# ---------------------------------------------------------------------------

package require rajprim

rp::dnw_nfet rp_dnw_nfet_w10_top -type nfet_01v8 -w 10 -l 0.15 -nf 6 -gate top
rp::write rp_dnw_nfet_w10_top build/sizes layout/sizes/rp_dnw_nfet_w10_top.tcl
