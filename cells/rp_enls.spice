* ---------------------------------------------------------------------------
* rp_enls.spice: channel enable, 1.8 V domain to 1.2 V
* ---------------------------------------------------------------------------
.subckt rp_enls EN18 EN ENB VDDA VSSA

* input pull-down: with the 1.8 V domain unpowered EN18 floats and must read low
XPD EN18 VDDA VSSA VSSA sky130_fd_pr__nfet_01v8 L=4 W=0.78 nf=1

* two inverters on VDDA; EN18 at 1.8 V turns the first pfet hard off
XNA X EN18 VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
XPA X EN18 VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
XNB Y X VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
XPB Y X VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1

* series gate resistors to the LO switches
XRE Y EN VSSA sky130_fd_pr__res_high_po_0p35 L=4
XRB X ENB VSSA sky130_fd_pr__res_high_po_0p35 L=4

.ends
