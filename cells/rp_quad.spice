* ---------------------------------------------------------------------------
* rp_quad.spice: complementary passive mixer switch quad
* ---------------------------------------------------------------------------
.subckt rp_quad RFP RFN IFP IFN GNP GNN GPP GPN VCM VSSA

* nfets (rp_dnw_nfet), isolated p-well and deep n-well on VCM
XNP IFP GNP RFP VCM sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=8
XNN IFN GNN RFN VCM sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=8

* pfets (rp_switch_array), n-well on VCM
XPP IFP GPP RFP VCM sky130_fd_pr__pfet_01v8_lvt L=0.35 W=40 nf=16
XPN IFN GPN RFN VCM sky130_fd_pr__pfet_01v8_lvt L=0.35 W=40 nf=16

.ends
