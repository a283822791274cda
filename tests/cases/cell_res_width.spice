* ---------------------------------------------------------------------------
* cell_res_width.spice: a poly resistor width the kit does not model
* ---------------------------------------------------------------------------

.subckt cell_res_width A B VSS
XR1 A B VSS sky130_fd_pr__res_high_po_0p42 L=9.5
.ends
