# ---------------------------------------------------------------------------
# rp_switch_array_nlong.tcl: longest nfet row within latch-up reach
# ---------------------------------------------------------------------------

package require rajprim

rp::switch_array rp_switch_array_nlong -type nfet_01v8 -w 50 -l 13.695 -nf 2
rp::write rp_switch_array_nlong build/sizes layout/sizes/rp_switch_array_nlong.tcl
