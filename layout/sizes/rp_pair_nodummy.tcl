# ---------------------------------------------------------------------------
# rp_pair_nodummy.tcl: short nfet pair without dummies
# ---------------------------------------------------------------------------

package require rajprim

rp::pair rp_pair_nodummy -type nfet_01v8 -w 1.5 -l 0.15 -nf 2 -dummies 0
rp::write rp_pair_nodummy build/sizes layout/sizes/rp_pair_nodummy.tcl
