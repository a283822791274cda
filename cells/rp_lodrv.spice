* ---------------------------------------------------------------------------
* rp_lodrv.spice: one LO phase, gated driver and AC-coupled gates
* ---------------------------------------------------------------------------
.subckt rp_lodrv LO EN ENB GN GP VN VP VDDA VSSA

* LO series switch (transmission gate).  While disabled A is held low.
XTN A EN LO VSSA sky130_fd_pr__nfet_01v8_lvt L=0.15 W=24 nf=8
XTP A ENB LO VDDA sky130_fd_pr__pfet_01v8_lvt L=0.35 W=72 nf=24
XPD A ENB VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1

* pfet-gate branch: two inverters, output low while disabled
XNP1 P1 A VSSA VSSA sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=4
XPP1 P1 A VDDA VDDA sky130_fd_pr__pfet_01v8_lvt L=0.35 W=24 nf=8
XNPF OP P1 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 nf=8
XPPF OP P1 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt L=0.35 W=36 nf=12

* nfet-gate branch: NOR with ENB, then the final inverter; output high
* while disabled.  A drives the pfet next to the output.
XNN1 N1 A VSSA VSSA sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4.2 nf=2
XNN2 N1 ENB VSSA VSSA sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4.2 nf=2
XPN1 N1 A NS VDDA sky130_fd_pr__pfet_01v8_lvt L=0.35 W=24 nf=8
XPN2 NS ENB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt L=0.35 W=24 nf=8
XNNF ON N1 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=4
XPNF ON N1 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt L=0.35 W=12 nf=8

* coupling capacitors, top plate on the switch gate
XCN GN ON sky130_fd_pr__cap_mim_m3_1 W=15 L=15
XCP GP OP sky130_fd_pr__cap_mim_m3_1 W=27 L=27

* bias restore to VN and VP
XRN GN VN VSSA sky130_fd_pr__res_high_po_0p69 L=8
XRP GP VP VSSA sky130_fd_pr__res_high_po_1p41 L=5

.ends
