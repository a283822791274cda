# ---------------------------------------------------------------------------
# rp_dnw_nfet_w20.tcl: nfet_01v8 20/0.15 um in an isolated p-well
# ---------------------------------------------------------------------------

package require rajprim

rp::dnw_nfet rp_dnw_nfet_w20 -type nfet_01v8 -w 2.5 -nf 8 -l 0.15
rp::write rp_dnw_nfet_w20 build layout/rp_dnw_nfet_w20.tcl
