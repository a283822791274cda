* ---------------------------------------------------------------------------
* cell_mixed.spice: kit devices written every way a netlist may
* ---------------------------------------------------------------------------

.subckt cell_mixed A B VDD VSS
* params in any order and case, spaces round =
XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 nf=4 w=8 L=0.15
XM2 A B VDD VDD SKY130_FD_PR__PFET_01V8 L = 0.5 W = 3
* the same size as XM1: screened once
XM3 B A VSS VSS sky130_fd_pr__nfet_01v8 W=8.0 L=0.15 nf=4 mult=2
* continued onto a + line
XM4 A A VSS VSS sky130_fd_pr__nfet_01v8_lvt
+ L=0.18 W=1 nf=1
* not screened: a cell
X5 A B VDD VSS cell_inner
.ends
