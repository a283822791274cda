# ---------------------------------------------------------------------------
# rp_dnw_nfet.tcl: nfet_01v8 10/0.15 um in an isolated p-well
# ---------------------------------------------------------------------------

package require rajprim

rp::dnw_nfet rp_dnw_nfet -type nfet_01v8 -w 2.5 -nf 4 -l 0.15
rp::write rp_dnw_nfet build layout/rp_dnw_nfet.tcl
