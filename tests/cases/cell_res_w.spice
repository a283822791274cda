* ---------------------------------------------------------------------------
* cell_res_w.spice: a width on a poly resistor whose model fixes it
* ---------------------------------------------------------------------------

.subckt cell_res_w A B VSS
XR1 A B VSS sky130_fd_pr__res_high_po_0p69 W=0.69 L=9.5
.ends
