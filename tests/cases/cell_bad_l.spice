* ---------------------------------------------------------------------------
* cell_bad_l.spice: a kit device with a length in a parameter
* ---------------------------------------------------------------------------

.subckt cell_bad_l D G S B
XM1 D G S B sky130_fd_pr__pfet_01v8 L={lsw} W=4 nf=2
.ends
