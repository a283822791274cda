* ---------------------------------------------------------------------------
* cell_bad_nf.spice: a kit device with half a finger
* ---------------------------------------------------------------------------

.subckt cell_bad_nf D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2.5
.ends
