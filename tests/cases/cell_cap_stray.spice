* ---------------------------------------------------------------------------
* cell_cap_stray.spice: a garbled word between the model and its parameters
* ---------------------------------------------------------------------------

.subckt cell_cap_stray TOP BOT
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 W22.2 L=22.2
.ends
