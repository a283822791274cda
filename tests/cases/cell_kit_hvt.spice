* ---------------------------------------------------------------------------
* cell_kit_hvt.spice: a kit pfet the screen has no square-law constants for
* ---------------------------------------------------------------------------

.subckt cell_kit_hvt D G S B
XM1 D G S B sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15
.ends
