* ---------------------------------------------------------------------------
* cell_kit_esd.spice: a kit ESD nfet, which the screen cannot judge
* ---------------------------------------------------------------------------

.subckt cell_kit_esd D G S B
XM1 D G S B sky130_fd_pr__esd_nfet_g5v0d10v5 W=20 L=0.55 nf=2
.ends
