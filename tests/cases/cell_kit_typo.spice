* ---------------------------------------------------------------------------
* cell_kit_typo.spice: a kit nfet with one underscore missing from its prefix
* ---------------------------------------------------------------------------

.subckt cell_kit_typo D G S B
XM1 D G S B sky130_fd_pr_nfet_01v8 W=1 L=0.15
.ends
