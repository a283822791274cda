* ---------------------------------------------------------------------------
* cell_kit_stray.spice: a garbled word after a model named like the kit's
* ---------------------------------------------------------------------------

.subckt cell_kit_stray D G S B
XM1 D G S B sky130_fd_pr_nfet_01v8 W1 L=0.15
.ends
