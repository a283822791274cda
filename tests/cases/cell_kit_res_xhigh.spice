* ---------------------------------------------------------------------------
* cell_kit_res_xhigh.spice: an x-high poly resistor, a kit device the screen cannot judge
* ---------------------------------------------------------------------------

.subckt cell_kit_res_xhigh A B VSS
XR1 A B VSS sky130_fd_pr__res_xhigh_po_0p35 L=10
.ends
