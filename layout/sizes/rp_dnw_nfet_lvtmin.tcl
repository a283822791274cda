# ---------------------------------------------------------------------------
# rp_dnw_nfet_lvtmin.tcl: isolated lvt nfet, least finger, gate at the bottom
# ---------------------------------------------------------------------------

package require rajprim

rp::dnw_nfet rp_dnw_nfet_lvtmin -type nfet_01v8_lvt -w 0.78 -l 0.5 -nf 1 -gate bottom
rp::write rp_dnw_nfet_lvtmin build/sizes layout/sizes/rp_dnw_nfet_lvtmin.tcl
