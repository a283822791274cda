# ---------------------------------------------------------------------------
# rp_dnw_nfet_rungs.tcl: wide deep-n-well row with p-well tap rungs
# ---------------------------------------------------------------------------

package require rajprim

rp::dnw_nfet rp_dnw_nfet_rungs -w 40 -l 0.5 -nf 60
rp::write rp_dnw_nfet_rungs build/sizes layout/sizes/rp_dnw_nfet_rungs.tcl
