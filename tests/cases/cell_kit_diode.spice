* ---------------------------------------------------------------------------
* cell_kit_diode.spice: a kit diode, which the screen cannot judge
* ---------------------------------------------------------------------------

.subckt cell_kit_diode A VSS
D1 VSS A sky130_fd_pr__diode_pw2nd_05v5 area=1 pj=4
.ends
