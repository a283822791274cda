# ---------------------------------------------------------------------------
# rp_pair_rungs_l20.tcl: longest gates of a pair, dummies on their own diffusion
# ---------------------------------------------------------------------------

package require rajprim

rp::pair rp_pair_rungs_l20 -w 50 -l 20 -nf 2
rp::write rp_pair_rungs_l20 build/sizes layout/sizes/rp_pair_rungs_l20.tcl
