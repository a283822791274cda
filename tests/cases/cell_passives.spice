* ---------------------------------------------------------------------------
* cell_passives.spice: kit passives written every way a netlist may
* ---------------------------------------------------------------------------

.subckt cell_passives A B TOP BOT VSS
* no W: the width is in the model name
XR1 A N1 VSS sky130_fd_pr__res_high_po_0p69 L=9.5
* the same size in upper case, spaces round =: screened once
XR2 N1 B VSS SKY130_FD_PR__RES_HIGH_PO_0P69 L = 9.50 mult=2
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
* continued onto a + line
XC2 TOP BOT sky130_fd_pr__cap_mim_m3_2
+ l=5 w=10
.ends
