* ---------------------------------------------------------------------------
* cell_cap_garbled.spice: a MIM capacitor length without its =
* ---------------------------------------------------------------------------

.subckt cell_cap_garbled TOP BOT
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=22.2 L22.2
.ends
