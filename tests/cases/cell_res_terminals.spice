* ---------------------------------------------------------------------------
* cell_res_terminals.spice: a poly resistor without its body terminal
* ---------------------------------------------------------------------------

.subckt cell_res_terminals A B
XR1 A B sky130_fd_pr__res_high_po_0p69 L=9.5
.ends
