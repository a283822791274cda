# ---------------------------------------------------------------------------
# rp_switch_array_wide_bus.tcl: nfet switch where the buses first grow, 6.29 um
# ---------------------------------------------------------------------------

package require rajprim

rp::switch_array rp_switch_array_wide_bus -type nfet_01v8 -w 6.29 -l 0.15 -nf 4
rp::write rp_switch_array_wide_bus build/sizes layout/sizes/rp_switch_array_wide_bus.tcl
