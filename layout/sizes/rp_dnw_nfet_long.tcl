# ---------------------------------------------------------------------------
# rp_dnw_nfet_long.tcl: longest isolated nfet within latch-up reach
# ---------------------------------------------------------------------------

package require rajprim

rp::dnw_nfet rp_dnw_nfet_long -type nfet_01v8 -w 50 -l 13.695 -nf 2
rp::write rp_dnw_nfet_long build/sizes layout/sizes/rp_dnw_nfet_long.tcl
