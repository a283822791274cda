* ---------------------------------------------------------------------------
* cell_kit_res_generic.spice: a kit poly resistor, which the screen cannot judge
* ---------------------------------------------------------------------------

.subckt cell_kit_res_generic A B
XR1 A B sky130_fd_pr__res_generic_po W=0.33 L=10
.ends
