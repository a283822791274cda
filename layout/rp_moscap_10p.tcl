# ---------------------------------------------------------------------------
# rp_moscap_10p.tcl: 10 pF nfet decoupling capacitor for VN
# ---------------------------------------------------------------------------

package require rajprim

# 50 gates of 8 x 4 um give 10.43 pF at VGS 0.6 V (benches/moscap_c.sp)
rp::moscap rp_moscap_10p -w 8 -l 4 -nf 10 -rows 5
rp::write rp_moscap_10p build layout/rp_moscap_10p.tcl
