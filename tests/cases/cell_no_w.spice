* ---------------------------------------------------------------------------
* cell_no_w.spice: a kit device without its width
* ---------------------------------------------------------------------------

.subckt cell_no_w D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8 L=0.15 nf=2
.ends
